# Run table

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| op | tt | 130n | 10p | 60 |
