# CI budget

## 1 Result

The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh clone with an empty HOME, once on 6 cores and once limited to two cores with `taskset -c 0,1`. The two runs went on at the same time, each on cores of its own.

| stage | wall s, 6 cores | CPU s, 6 cores | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|
| system | 4 | 4 | 4 | 4 |
| tools | 0 | 0 | 0 | 0 |
| venv | 70 | 68 | 65 | 64 |
| build | 901 | 4359 | 2100 | 3892 |
| test | 179 | 239 | 187 | 241 |
| aged-netlists | 42 | 146 | 66 | 112 |
| signoff | 150 | 281 | 131 | 216 |
| gates | 1 | 2 | 2 | 2 |
| idvg | 29 | 63 | 34 | 48 |
| regenerated | 4 | 5 | 3 | 4 |
| all | 1380 | 5167 | 2592 | 4581 |

CI may take 3600 s, and the plan gives it 2700 s on two cores. The two runs take 1380 s and 2592 s.

## 2 Release studies

The release runs the fault-impact study and CI does not. The table gives the measured time of the step `jeage fault-impact` by itself, after `make fault-impact` has built the clean corners that it compares with, so that only the faulty netlists and the second workload case are simulated. Other simulations of the project ran on the machine at the same time, so its wall time is an upper figure.

| study | wall s | CPU s | ngspice processes |
|---|---|---|---|
| fault-impact | 1076 | 2770 | 3 |

## 3 Run

The figures come from `jeage budget ciA.log ciB.log fault_impact.log --cores 6 --together --study-shared` over the logs of the two runs of `.ci/run` and of one run of `make fault-impact`.
