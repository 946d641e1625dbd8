# CI budget

## 1 Result

The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh clone with an empty HOME, once on 8 cores and once limited to two cores with `taskset -c 6,7`. The two runs went one after the other. Other simulations of the project ran on the other cores during the two-core run, unpinned, so its wall times are upper figures.

| stage | wall s, 8 cores | CPU s, 8 cores | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|
| system | 5 | 5 | 5 | 5 |
| tools | 0 | 0 | 0 | 0 |
| venv | 67 | 66 | 61 | 60 |
| build | 1039 | 3273 | 1855 | 3416 |
| test | 283 | 393 | 265 | 365 |
| aged-netlists | 36 | 146 | 66 | 116 |
| signoff | 140 | 224 | 136 | 210 |
| signoff-aged | 3 | 9 | 5 | 8 |
| signoff-map | 3 | 7 | 4 | 6 |
| signoff-flop | 26 | 46 | 24 | 42 |
| three-state | 160 | 338 | 180 | 331 |
| gates | 8 | 11 | 7 | 8 |
| idvg | 28 | 65 | 37 | 52 |
| regenerated | 4 | 6 | 4 | 4 |
| all | 1802 | 4591 | 2649 | 4624 |

CI may take 3600 s, and the plan gives it 2700 s on two cores. The two runs take 1802 s and 2649 s.

## 2 Release studies

The release runs the fault-impact study and CI does not. The table gives the measured time of the step `jeage fault-impact` by itself, after `make fault-impact` has built the clean corners that it compares with, so that only the faulty netlists and the second workload case are simulated. Other simulations of the project ran on the machine at the same time, so its wall time is an upper figure.

| study | wall s | CPU s | ngspice processes |
|---|---|---|---|
| fault-impact | 1076 | 2770 | 3 |

## 3 Run

The figures come from `jeage budget ci8.log ci2.log fault_impact.log --cores 8 --two-cores 6,7 --study-shared --two-core-shared` over the logs of the two runs of `.ci/run` and of one run of `make fault-impact`.
