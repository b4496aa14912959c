# Run table

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | tt | 200n | 10p | 90 |
| conv | ss | 200n | 10p | 101 |
