# ---------------------------------------------------------------------------
# workload_flop_hand.toml  Unequal probabilities for the sdfxtp_1 hand check
# ---------------------------------------------------------------------------
# No probability is 0.5 and the duty differs from each of them, so that a
# complement or a swapped pin changes every fraction that the test checks.

[inputs]
default = 0.5

[clocks]
duty = 0.3

[cell.sky130_fd_sc_hd__sdfxtp_1]
D   = 0.2
SCD = 0.7
SCE = 0.4
