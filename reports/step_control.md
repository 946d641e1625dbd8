# Step control of the transient decks

## 1 Result

The decks run `tran` with a maximum step of 5 ps. Each arc below, in its first side state at corner tt, is simulated at every grid point with that step and with a 1 ps maximum step, and the table gives the largest difference over the points and the four tables against a limit of 0.5 ps.

| cell | arc | side state | points | worst ps | table | slew ns | load pF | verdict |
|---|---|---|---|---|---|---|---|---|
| a221oi_1 | A1 to Y | A2=1 B1=0 B2=0 C1=0 | 49 | 0.202 | fall_transition | 0.0531329 | 0.0005 | pass |
| inv_1 | A to Y | none | 49 | 0.632 | fall_transition | 0.01 | 0.0005 | miss |
| nand2_1 | A to Y | B=1 | 49 | 0.386 | fall_transition | 0.122474 | 0.0005 | pass |

## 2 Run

The figures come from `jeage stepcheck a221oi_1:A1 inv_1:A nand2_1:A --corner tt`, which simulates the same decks at both step limits on the extracted netlists.
