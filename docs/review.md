# chunktank: the review table

Each finding of the design review of the plan (round 1, R1 to R7) and of the second review
(cases 1 to 4), with the test or run that shows it handled, or why it is still open. Runs
are named by bench, corner and conditions; every figure is from the schematic (no block
is drawn yet) unless a line says otherwise. The figures of the last whole run are in the
README's table.

## Round 1

| finding | handled by | shown by | state |
|---|---|---|---|
| R1 varactor C-V step near 0.3 V | gates at VTUNE, source/drain AC-coupled and held at VBV 0.29 V through 508 kohm (spice/varactor.spice, spice/bias.spice) | `make size`: the C-V midpoint of one varactor half is 0.60, 0.70 and 0.50 V at tt, ss and ff (0.45 to 0.75 V); `tune`: the steepest segment's midpoint (`steepest_mid_v`) is 0.725 V at tt and ss, 0.475 V at ff; cover rows at ss and ff in the README's table | handled |
| R2 swing window taken at the smallest Rp, class-B | BAND switches the tail (1.2 mA high band, 2.3 mA low band at tt) through a second tail device; k 0.6; swings taken at both ends of each band | `make size`: swing and Vgd,max at both band edges at ss and ff with the class-C factor, failing above 1.4 V (worst 1.40 V at ff, top of the high band); `stress` at ff, both bands, Vtune 0.1/0.6/1.1; `tune.swing_min_mv` at every corner | handled; the margins are thin (sizing sheet 1.39 to 1.40 V against 1.4; `stress` 1.459 V against 1.5 at ff, high band, Vtune 0.1, at enable) |
| R3 start-up gain taken at 0.8 GHz | pair W 480 um L 0.18 um, coupling 1.59 pF (k 0.63), sized at the low band's lowest frequency at ss, -20 C | `make size`: k gm / 2 over the tank loss 2.02 x (low band, 0.71 GHz, ss, -20 C) and 2.26 x (high band) | handled, at the bound |
| R4 tuning-path noise missing from the budget | varactor bias 508 kohm, VBV low-passed at 20 kHz (400 kohm, 20 pF), tail filter 12.4 kohm with 57 pF (222 to 227 kHz); pn prints each slow node's share and K of VTUNE with the bench source's share beside | `make size` (R4 rows); `make pn`: the per-source table | handled in the circuit at tt and ss; at ff the tail filter's resistor still gives -120 dBc/Hz through the swing, and pn_1m misses at tt, low band (-113.2): listed in signoff/pending |
| R5 estimator mis-weighs slow nodes and breaks CI time | 32-phase charge injection on fast nodes only; slow nodes as tuning ports; every device of the IP counted | tests/test_pn.py: the tuned-tank case against K^2 4kTR / (1 + (2 pi df RC)^2) / (2 df^2) within 1 dB at 100 kHz, 1 MHz and 10 MHz; each pn run's time in the signoff log | handled |
| R6 enable dumps the tail's channel charge on its filtered gate | the tail never leaves saturation: in standby a dummy (spice/tail.spice, XMD) carries the tail current from VDD with its gate at VDD, released after VB is up | `stress` starts from the standby operating point and takes its maximum over the whole run (EN rising at 10 ns); `startup` prints the peak-to-final swing (1.013 at tt, low band, 8 mismatch samples, in a run before the last bias changes; the ss figures of the last whole run were not kept) and t90 0.062 to 0.065 us at ss, low band, 8 samples (README's table) | handled |
| R7 a dead oscillator passes start-up | every bench's post script (benches/post.py) takes a frequency or a time only from a live (>= 250 mV at the divider input) and settled (< 2% change across the window) swing, and prints none otherwise; the kick follows EN | `startup` at ss, low band, one run (no mismatch) on a copy with the planted fault pair_gate_own_drain (commit 2aa18ff plus the patch) printed `final_mv=7.8421e-10, settle_drift=0.094642` and no t90, so the row fails as not measured; the planted fault pair_gate_own_drain fails function_swing_tt in `signoff run` | handled |

## Second review (cases found by reading the plan)

| case | handled by | shown by | state |
|---|---|---|---|
| 1 switching from low to high band while running overstresses the pair's gates | the low band's extra current is a second tail device (XMT2) cut at its drain by BAND, so no filtered gate moves | `stress` at ff, low band: BAND falls at 1.6 us while running; in the last whole run the worst gate over the 0.8 us after the switch was 1.379 V over all six stress runs (1.469 V in an earlier run, before the tail's degeneration), against 1.5 | fixed |
| 2 supply ripple above 30 kHz pushes the frequency through the varactor's coupling | the push bench now also steps the supply by 60 mV while running and takes the frequency 1 us later; the project's row pushing_step holds it to 40 MHz/V | `push` at tt, high band: 569 MHz/V 1 us after the step (0.99980 to 1.03392 GHz), against 23 MHz/V between settled supplies; the case held. A bias resistor fast enough would cost about 17 dB of phase noise (design notes, item 15) | still open, listed in signoff/pending (chunktank:spec:pushing_step) |
| 3 frequency measured at 150 ns while the varactor's bias settles over about 10 us | func, tune and push preset the varactor's bias nodes (and VBV) so that the bias resistors carry no current on average over the window; the post script takes no frequency from a run whose offset stays over 2 mV | `func` at tt: the mean offset was 11.4 mV without the preset and -1.3 to +1.3 mV with it; the high band's frequency moved from 1.0025 to 0.9901 GHz (1.2%), the case's size; the capacitance was re-centred after | fixed |
| 4 disabling the oscillator overstresses gates | when EN falls the dummy's gate goes to VDD within a nanosecond and takes the tail current, so the tank stops while the pair's gates still sit at VB; VB falls afterwards | `stress`: EN falls at 2.4 us; before the fix 1.62 V at 2.437 us (ff, low band, Vtune 0.1); in the last whole run at most 1.374 V over the 0.8 us after EN fell, in all six stress runs | fixed |
