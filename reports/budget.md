# CI budget

## 1 Result

The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh clone with an empty HOME, once on 8 cores and once limited to two cores with `taskset -c 0,1`. The two runs went one after the other, each alone on the machine.

| stage | wall s, 8 cores | CPU s, 8 cores | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|
| system | 3 | 3 | 3 | 3 |
| tools | 0 | 0 | 0 | 0 |
| venv | 40 | 39 | 34 | 33 |
| library | 479 | 1891 | 1030 | 1804 |
| support-cells | 100 | 164 | 89 | 134 |
| aged-netlists | 30 | 30 | 26 | 26 |
| eol-worst | 1 | 2 | 1 | 1 |
| test | 81 | 111 | 79 | 105 |
| signoff | 82 | 144 | 84 | 131 |
| gates | 1 | 2 | 1 | 1 |
| idvg | 11 | 32 | 17 | 28 |
| regenerated | 6 | 8 | 5 | 5 |
| all | 834 | 2426 | 1369 | 2271 |

CI may take 3600 s, and the plan gives it 2700 s on two cores. The two runs take 834 s and 1369 s.

## 2 Run

The figures come from `jeage budget ci_all_cores.log ci_two_cores.log` over the logs of the two runs of `.ci/run`.
