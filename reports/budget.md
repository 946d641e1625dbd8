# CI budget

## 1 Result

The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh clone with an empty HOME, once on all 8 cores and once limited to two cores with `taskset -c 0,1`.

| stage | wall s, 8 cores | CPU s, 8 cores | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|
| system | 5 | 5 | 4 | 4 |
| tools | 0 | 0 | 0 | 0 |
| venv | 71 | 70 | 74 | 74 |
| test | 44 | 61 | 47 | 62 |
| library | 69 | 194 | 111 | 175 |
| release-cells | 149 | 622 | 215 | 418 |
| signoff | 7 | 10 | 7 | 8 |
| histograms | 4 | 5 | 6 | 5 |
| all | 349 | 967 | 464 | 746 |

CI may take 3600 s, and the two runs take 349 s and 464 s.

## 2 Run

The figures come from `jeage budget ci_all_cores.log ci_two_cores.log` over the logs of the two runs of `.ci/run`.
