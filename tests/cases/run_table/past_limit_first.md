# Run table

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | ss | 200n | 10p | 101 |
| conv | tt | 200n | 10p | 90 |
