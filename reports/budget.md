# CI budget

## 1 Result

The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh clone with an empty HOME, once on 6 cores and once limited to two cores with `taskset -c 0,1`. The two runs went on at the same time, each on cores of its own. Other simulations of the project ran on the machine at the same time, unpinned, so the wall times are upper figures.

| stage | wall s, 6 cores | CPU s, 6 cores | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|
| system | 6 | 5 | 4 | 4 |
| tools | 0 | 0 | 0 | 0 |
| venv | 49 | 48 | 56 | 54 |
| build | 916 | 3216 | 1823 | 3143 |
| test | 133 | 182 | 140 | 186 |
| aged-netlists | 51 | 50 | 46 | 46 |
| signoff | 116 | 209 | 100 | 162 |
| gates | 2 | 2 | 2 | 2 |
| idvg | 14 | 41 | 25 | 39 |
| regenerated | 3 | 5 | 3 | 3 |
| all | 1290 | 3758 | 2199 | 3638 |

CI may take 3600 s, and the plan gives it 2700 s on two cores. The two runs take 1290 s and 2199 s.

## 2 Release studies

The release runs the fault-impact study and CI does not. The table gives the measured time of the step `jeage fault-impact` by itself, after `make fault-impact` has built the clean corners that it compares with, so that only the faulty netlists and the second workload case are simulated.

| study | wall s | CPU s | ngspice processes |
|---|---|---|---|
| fault-impact | 1472 | 3125 | 3 |

## 3 Run

The figures come from `jeage budget ciA.log ciB.log fault_impact.log --cores 6 --together --shared` over the logs of the two runs of `.ci/run` and of one run of `make fault-impact`.
