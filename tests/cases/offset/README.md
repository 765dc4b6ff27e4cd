# Offset runs

Sample sets of our own for the tests of `mictra offset`, read without ngspice or signoff. The
output of the run they stand beside is in `tests/fixtures/offset/`.

| file | what it holds |
|---|---|
| `garbled.txt` | the log of sample 1 with its gold figure cut short |
| `samples.toml` | sample sets with their statistics worked out in comments |
