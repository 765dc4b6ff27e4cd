# Offset runs

Sample sets of our own for the tests of `mictra offset`, read without ngspice or signoff. The
output of the run they stand beside is in `tests/fixtures/offset/`.

| file | what it holds |
|---|---|
| `garbled.txt` | the log of sample 1 with its gold figure cut short |
| `error-between.txt` | the log of sample 1 with the Pt-black figure printed twice, -0.5 and 40 mV, and an ngspice error between them |
| `samples.toml` | sample sets with their statistics worked out in comments |
