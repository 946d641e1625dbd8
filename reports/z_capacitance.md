# Disabled Z capacitance of ebufn_4

## 1 Design and measurement

sky130_fd_sc_hd__ebufn_4 drives Z from A while TE_B is low, and Z floats while TE_B is high. Its output stage is 4 sky130_fd_pr__pfet_01v8_hvt and 4 sky130_fd_pr__nfet_01v8 devices with a terminal on Z, each in series with an enable device that is off while TE_B is high. The output gates follow the inverse of A. With A high they sit at 0 V, so the output PMOS conducts once Z rises past its threshold and takes the node behind it along. With A low the output NMOS does the same once Z falls a threshold below the rail.

The flow measures Z with TE_B held high. A source drives Z from rail to rail at the kit's first slew of 0.01 ns and back, the charge it delivers is integrated over each swing, and the capacitance is that charge over the 1.8 V swing, averaged over both directions. On the repaired extraction it gives 9.41 fF with A high, the level the flow writes, and 8.56 fF with A low. The kit's tt Liberty gives 5.20 fF.

## 2 Parts

The netlist is taken apart one group at a time in the order of the table, each step keeping the removals before it, and each part is the fall in capacitance that its removal gives. Every variant is a copy of the subcircuit written by code and measured by the flow's own swing deck at its maximum step of 5 ps. The shares are of the total with A high. The figures with A low come from the same runs, and the last column repeats A high at the step control study's reference step of 1 ps.

| part | A high fF | share % | A low fF | A high at 1 ps fF |
|---|---|---|---|---|
| extracted wire, every capacitor on a Z node | 0.894 | 9.5 | 1.093 | 0.919 |
| output PMOS junctions on Z, area and isolation sidewall | 0.386 | 4.1 | 0.384 | 0.389 |
| output NMOS junctions on Z, area and isolation sidewall | 0.378 | 4.0 | 0.380 | 0.384 |
| rest of the output PMOS devices | 6.743 | 71.7 | 0.995 | 6.784 |
| rest of the output NMOS devices | 1.007 | 10.7 | 5.703 | 1.026 |
| left on Z with all of the above removed | 0.000 | 0.0 | 0.000 | 0.000 |
| sum of the parts | 9.409 | 100.0 | 8.555 | 9.503 |
| full netlist, the total | 9.409 | 100.0 | 8.555 | 9.503 |
| kit tt Liberty | 5.204 | 55.3 | 5.204 | 5.204 |

The parts add up to 9.409 fF against the total of 9.409 fF, and the code-written copy of the full netlist repeats the flow's figure exactly. The largest part is the rest of the output stack that conducts with A high, 6.743 fF, which holds that stack's channel charge and all that hangs on the node behind it. The other stack's rest takes that place with A low, at 5.703 fF. The kit's 5.20 fF lies within the range from the total without this part, 2.666 fF, to the total. The total at the reference step lies 1.0 % above the flow's figure.

Zeroing ad and pd, or as and ps, removes the area and isolation sidewall terms of a junction. The gate-edge sidewall term depends on the device's width alone, so it stays with the device and falls into the rest of the device, where the hand calculation of section 4 puts 0.722 fF of the 6.743 fF for the PMOS and 0.388 fF of the 1.007 fF for the NMOS. The rest also holds the gate overlap, the channel and, for a device that conducts, the node behind it. These belong to one device instance and to the nets behind it, so taking netlist lines away cannot split them further without moving the device's operating point.

## 3 Extracted wire on Z

The extraction splits Z into pieces joined by resistors, and 54 capacitors have a terminal on one of them. The table sums them by the net at the other terminal.

| net | kind | fF |
|---|---|---|
| a_27_47 | coupling | 0.380 |
| a_320_309 | coupling | 0.378 |
| a_214_47 | coupling | 0.187 |
| a_393_47 | coupling | 0.179 |
| VNB | supply | 0.061 |
| TE_B | coupling | 0.045 |
| VPWR | supply | 0.032 |
| VGND | supply | 0.031 |
| VPB | supply | 0.021 |

The capacitors sum to 1.315 fF, of which 0.146 fF go to the supplies, 1.169 fF couple to signal nets and 0.000 fF lie between two pieces of Z. Their removal lowers the measured capacitance with A high by 0.894 fF, 0.421 fF less than their sum. A capacitor to a node that moves with Z draws less charge than its value. Of the coupling, 0.557 fF goes to a_320_309 and a_393_47, the nodes between the output and enable devices, which the enable devices leave floating and which follow Z through an output device whenever it conducts.

## 4 Junctions by hand

Each Z-side junction is taken from the netlist's area and perimeter and from the model card that the device's w and l select, read from the kit's model library through its .lib and .include chain. Each of the area, isolation sidewall and gate-edge terms stores Q(V) = C0 pb / (1 - m) ((1 + V / pb)^(1 - m) - 1) at a reverse bias V, the junction seeing Z against VNB for the NMOS and VPB against Z for the PMOS. The mean capacitance is the charge over the swing from 0 to 1.8 V divided by the swing. With permod = 1 the netlist's perimeter includes the gate edge, so the isolation sidewall is the perimeter less the effective width w + xw - 2 dwj, and the gate-edge term takes that width.

### 4.1 sky130_fd_pr__nfet_01v8

The 4 Z-side junctions of sky130_fd_pr__nfet_01v8 have w = 0.65 um and l = 0.15 um, which select card nshort_model.40 at sky130A/libs.tech/combined/continuous/models_fet.spice:14314. The table gives the values used, in SI units, with the card's expression for each. The expressions reach the global parameters corner_factor = `1` (sky130A/libs.tech/combined/sky130.lib.spice:52), mc_pr_switch = `0` (sky130A/libs.tech/combined/sky130.lib.spice:51), process_mc_factor = `1` (sky130A/libs.tech/combined/sky130.lib.spice:53), sw_func_nsd_pw_cj = `{sw_nsd_pw_cj/1.35E-03}` (sky130A/libs.tech/combined/continuous/models_global.spice:44), sw_nsd_pw_cj = `{0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)` (sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice:23).

| parameter | value | card expression |
|---|---|---|
| cjs | 0.00135 | `{sw_nsd_pw_cj}` |
| mjs | 0.44 | `0.44` |
| pbs | 0.729 | `0.729` |
| cjsws | 3.67354e-11 | `{3.67354204E-11*sw_func_nsd_pw_cj}` |
| mjsws | 0.0009 | `9E-4` |
| pbsws | 0.2 | `0.2` |
| cjswgs | 2.38233e-10 | `{2.38232788E-10*sw_func_nsd_pw_cj}` |
| mjswgs | 0.8 | `0.8` |
| pbswgs | 0.95578 | `0.95578` |
| permod | 1 | `1` |
| dwj, taken from dwc | 0 | `0` |
| xw | 0 | `0` |
| tnom | 30 | `30` |
| tcj | 0.000792 | `7.92E-4` |
| tcjsw | 1e-05 | `1E-5` |
| tcjswg | 0 | `0` |
| tpb | 0.0012287 | `1.2287E-3` |
| tpbsw | 0 | `0` |
| tpbswg | 0 | `0` |

The terms sum over the junctions as follows.

| term | geometry | zero-bias fF | mean over the swing fF |
|---|---|---|---|
| area | 0.3510 um2 | 0.4738 | 0.3451 |
| sidewall | 1.0800 um | 0.0397 | 0.0396 |
| gate edge | 2.6000 um | 0.6194 | 0.3879 |

Zeroing ad and pd removes the area and sidewall terms, 0.3847 fF by hand at the card's tnom of 30 C against 0.3783 fF simulated at 5 ps, +1.7 % off, within the 5 % at which `make z-capacitance` fails. Moved to 25 C by the card's temperature coefficients, the same terms give 0.3839 fF against 0.3838 fF simulated at 1 ps, +0.04 % off. Most of the gap at the flow's step thus comes from the step and the rest from the temperature.

### 4.2 sky130_fd_pr__pfet_01v8_hvt

The 4 Z-side junctions of sky130_fd_pr__pfet_01v8_hvt have w = 1 um and l = 0.15 um, which select card phighvt_model.32 at sky130A/libs.tech/combined/continuous/models_fet.spice:25271. The table gives the values used, in SI units, with the card's expression for each. The expressions reach the global parameters corner_factor = `1` (sky130A/libs.tech/combined/sky130.lib.spice:52), mc_pr_switch = `0` (sky130A/libs.tech/combined/sky130.lib.spice:51), process_mc_factor = `1` (sky130A/libs.tech/combined/sky130.lib.spice:53), sw_func_psd_nw_cj = `{sw_psd_nw_cj/7.3802e-4}` (sky130A/libs.tech/combined/continuous/models_global.spice:45), sw_psd_nw_cj = `{0.0007408+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)` (sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice:24).

| parameter | value | card expression |
|---|---|---|
| cjs | 0.0007461 | `{7.433E-04*sw_func_psd_nw_cj}` |
| mjs | 0.34629 | `0.34629` |
| pbs | 0.6587 | `0.6587` |
| cjsws | 9.27832e-11 | `{9.2435E-11*sw_func_psd_nw_cj}` |
| mjsws | 0.26859 | `0.26859` |
| pbsws | 0.7418 | `0.7418` |
| cjswgs | 2.4794e-10 | `{2.4701E-10*sw_func_psd_nw_cj}` |
| mjswgs | 0.70393 | `0.70393` |
| pbswgs | 1.3925 | `1.3925` |
| permod | 1 | `1` |
| dwj, taken from dwc | 0 | `0` |
| xw | 0 | `0` |
| tnom | 30 | `30` |
| tcj | 0.0012407 | `1.2407E-3` |
| tcjsw | 0 | `0` |
| tcjswg | 2e-12 | `2E-12` |
| tpb | 0.0019551 | `1.9551E-3` |
| tpbsw | 0.00014242 | `1.4242E-4` |
| tpbswg | 0 | `0` |

The terms sum over the junctions as follows.

| term | geometry | zero-bias fF | mean over the swing fF |
|---|---|---|---|
| area | 0.5400 um2 | 0.4029 | 0.3080 |
| sidewall | 1.0800 um | 0.1002 | 0.0825 |
| gate edge | 4.0000 um | 0.9918 | 0.7216 |

Zeroing ad and pd removes the area and sidewall terms, 0.3905 fF by hand at the card's tnom of 30 C against 0.3864 fF simulated at 5 ps, +1.1 % off, within the 5 % at which `make z-capacitance` fails. Moved to 25 C by the card's temperature coefficients, the same terms give 0.3894 fF against 0.3894 fF simulated at 1 ps, +0.00 % off. Most of the gap at the flow's step thus comes from the step and the rest from the temperature.

The hand calculation at tnom leaves out the temperature scaling, whose size the figures above give. It takes the perimeter mode from the card's permod and dwj as a constant, since the card's wlc, wwc and wwlc are zero, and it takes every process and mismatch draw of the library at its nominal value. It leaves out the junctions behind a conducting device, the gate overlap and the channel, which section 2 counts in the rest of each device.

## 5 Run

The figures come from `make z-capacitance`, which reads the built netlist build/netlist/tt/sky130_fd_sc_hd__ebufn_4.sp at tt, writes the variants under build/zsplit/tt/netlists and runs 13 ngspice jobs with 2 workers. The data are also written to build/zsplit/tt/z_capacitance.json.
