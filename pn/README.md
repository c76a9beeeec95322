# pn: the phase-noise estimate

`pn/estimate.py` estimates the phase noise of an LC oscillator from ngspice runs. It is
an estimate, and says so on every line it prints: ngspice has no periodic steady-state
noise analysis, and its devices make no noise in a transient. The method is the
architecture's ("The estimate (R5)").

    python3 pn/estimate.py pn/chunktank.toml --corner tt --band 0     # by hand
    make pn BAND=1 CORNER=ff                                          # through signoff

## Method

1. **Preset and settled runs.** The nodes listed under `[preset]` (the varactor's bias
   nodes, 1 Mohm with 19 pF, about 20 us) are preset as the benches do
   (benches/func.sp): `pre1` starts them and VBV at VBV's operating point (`.ic`),
   `pre2` starts them corrected by the mean offset from VBV that `pre1` measured over
   the window, and `run0` starts corrected once more; `run0` fails the estimate when an
   offset stays over `tol_mv` (2 mV). Every later run starts from the same `.ic`.
   `run0` runs the bench (EN high from t = 0, a kick at 1 ns) past `settle_ns` and
   on for the length of the injection train. It must be live and settled: at least 8 cycles and a swing that
   moves less than 2% across the window, or the run fails. For each slow node m, one
   more run adds a DC current into m (sized from the node's DC resistance, a `tf` at
   the operating point, for about 10 mV; its preset shifted by that current's DC effect)
   and gives K_m = df / dV_m, both measured over the same window.
2. **ISF of the fast nodes (second review, R8).** Two transients per fast node (+dq
   and -dq at every charge) and two per listed node pair (+dq at one node and -dq at
   the other at the same instant, and the reverse). Every run carries the same pulse
   train on every injection node (same breakpoints). The charges fall `spacing_ns`
   apart, the k-th k/N of a cycle after a rising crossing of `run0`, which starts as
   they do and runs as long, so the phases follow the frequency's drift over the
   train; `run0` is the reference for the phases met (weighted by the share of the
   cycle each stands for) and for the node voltages at each charge. In the window
   before each charge (0.55 to 0.92 of the spacing after the last one) the phase of the
   +dq run against the -dq run is fitted by a line to the differential output's zero
   crossings, and
       h(phi_k) = [ theta_k+1(s) - theta_k(s) ] / (2 dq),
   each line taken at the start s of the window after charge k: the phase step of
   charge k, less the drift the charges before it left, carried over the gap at the
   slope the last window showed. Runs must agree exactly before the first charge.
   Mirrored nodes (LN, GN, the coil's n2, the bank's BN) take h(phi + pi) of their
   twin, a mirrored pair likewise; `--sides` injects them all instead.
   A device whose noise pins are a listed pair (the bank's switch, BP-BN) takes that
   pair's h; any other takes h_a - h_b across its pins (0 at a node that is not fast).
3. **Device noise at each phase.** The noise devices whose noise pins touch a fast
   node are copied, once per phase, into one deck: each copy's terminals on DC sources
   at `run0`'s voltages at that phase, a 0 V ammeter in series with its
   first noise pin, and a CCVS (noiseless) chaining that current into one output.
   One `.noise` over the offset grid (1 kHz to 100 MHz) and one at f0, both with a
   per-generator summary, give every copy's short-circuit noise current split by
   generator: flicker (`flicker`, `1/f`, `1overf` in the generator's name) at each
   offset, white (every other generator) at f0. The generators must add up to the
   total `onoise_spectrum` within 2%, or the run fails.
4. **Tuning ports.** One `.noise` at the DC operating point of the output
   sum_m K_m v(m) (noiseless VCVS), per generator: the frequency noise S_f(df) of
   every device of the bench and IP, with the slow nodes' correlation kept.
5. **Sum.**

       L_isf(df)  = sum_i [ <h_i^2 S_i,white> + <h_i sqrt(S_i,flicker(df))>^2 ] / (2 (2 pi df)^2)
       h_i        = h_a - h_b across device i's noise pins (0 at a node that is not fast)
       L_tune(df) = S_f(df) / (2 df^2)
       L(df)      = L_isf(df) + L_tune(df)

   `<>` averages over the cycle, each phase weighted by the share of the cycle it
   stands for. The bench elements listed as `quiet` (the bench's VTUNE resistor) are
   left out of L and printed beside it; every other bench element stays in
   (conservative). The 1/f^3 corner is the offset where the flicker-made part equals
   the white-made part. Leeson's figure, F kT / (Rp C^2 A^2 (2 pi df)^2) with Rp from
   the coil alone at the measured f0, C = 1 / (w0^2 L) and the tank's differential
   peak A, is printed beside.

The figures for signoff are `l100k_dbc`, `l1m_dbc`, `l10m_dbc`, `corner_khz` and
`leeson_1m_dbc`, one `name = number` line each. Any failed simulation, missing or
empty output, unread netlist line or dead oscillator exits non-zero with a message
that names the file.

## The reading (design review R8)

What was wrong, from runs on the first circuit at tt, low band, Vtune 0.6 V (commit
747413d, schematic; `make pn` gave -113.2 dBc/Hz with the bank's switch at 37%):

- **A drift that is no response to the charge.** A +dq and a -dq train of 100 fC at the
  coil's inner node n1, each read against the uncharged reference, both drifted by
  -160 mrad over the 1 us train (even in dq), and the drift shrank to about +17 mrad
  with a 5 ps time step instead of 20 ps: it is the integration's phase error, which
  the pulses change by the time steps they impose. Read in windows, it landed on every
  charge and raised every node's h alike (n1: 7.4e10 rad/C against 2.6e10 from the tank
  node's h and R / (w L)), which is design note 17's "every device's ISF term up 10 to
  15 dB".
- **A slow response to the charge.** At the tail, the +dq and -dq trains drifted by
  -147 and +141 mrad (odd in dq: a real, linear response) that grew for hundreds of ns
  after each charge; read in 30 ns windows, each charge carried the drift of all
  before it. (With the varactor's bias preset it is about 10x smaller: 9 Hz a fC at
  the tail, see the runs below.)
- **A difference of two large numbers.** The bank's switch joins BP and BN, whose h
  are each 13 times the switch's own: h_BP - h_BN (BN mirrored) gave 4.6e10 rad/C
  where the switch's own charge pair gives 5.6e9.

- **A device whose source is held.** Each device's noise is the short-circuit current
  of a copy with every terminal on a source, weighted by h at its noise pins. The tail's
  source degeneration (84 ohm, 0.1 V, added after the fast nodes were listed) sits at
  S1, which was no fast node: the tail device was read as if its source were held,
  without the (1 + gm Rs) that its own degeneration divides its noise current by
  (about 8 dB at tt, high band), and the degeneration resistor's own noise (4kT / 84
  ohm, as large) not at all. S1 and the second tail's S2 are now fast nodes.

The choice made: (1) every node is read from a +dq run against a -dq run, which cancels
whatever the two share (the integration's drift, the even-order response) at the cost
of one more run a node (`run0`, run as long as the train, replaces the uncharged
reference run for the phases and node voltages); (2) each
charge's step is read at the start of the window after it, less the drift that the
window before it showed, carried over the gap at that slope; (3) a device between two
fast nodes whose h nearly cancel (the bank's switch) is read by its own charge pair.
For (2) the brief's alternative, one single-charge run a slow node whose remainder is
subtracted from the train, was not taken: it costs a run a node and assumes that the
remainder is the same at every phase, where the drift each window shows is read in
the same run for every charge. The drift left at the train's end is printed for each
node (Hz per fC injected); it is a slow node's effect and is not in h.

## Inputs

A description TOML (`pn/chunktank.toml` for the product, `tests/cases/pn_*.toml` for
tests): the bench's SPICE lines (with `{vdd}`, `{band}`, `{vtune}`), the IP instance,
the files to include (`upper` always, `leaves` and `header_extra` only outside
signoff), the fast nodes and their mirrors, the node pairs read by their own charge
pair (`[isf] pairs`), the slow nodes, the preset (`[preset]`), the output pair, settle
time, the noise kinds with their noise pins, and the values for Leeson's figure.
`twins` names the mirror of nodes that are no fast node (the varactor's bias nodes),
for the table of mirrored devices.

The product's description depends on these node names of the current circuit:
xdut.lp, xdut.ln, xdut.vb, xdut.vbv, vtune (ports), xdut.xcoil.n1/n2 (spice/coil.spice),
xdut.xcore.xpair.gp/gn, xdut.xcore.tail, xdut.xcore.xtail.t2 and xdut.xcore.xtail.g
(spice/tail.spice), xdut.xcore.xbank.bp/bn (spice/bandbank.spice) and
xdut.xcore.xvar.sp/sn (spice/varactor.spice). A renamed or removed node fails the run
(ngspice finds no such vector).
Under signoff (`SIGNOFF_DIR` set) each deck includes `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` and everything goes in `$SIGNOFF_DIR`; outside it the script
writes its own header for `--corner` tt, ss or ff (mos/res/cap corner, temperature,
supply as in the limits file) in `build/pn/...` or `--work`.

## What the tests show (tests/test_pn.py)

| case | closed form | shows |
|---|---|---|
| pn_rlc: parallel RLC, cubic noiseless negative conductance | kT / (R C^2 A^2 (2 pi df)^2) | ISF, white noise, the sum; a factor of 2 (3 dB) fails |
| pn_rlcs: the loss in series with L, charge at the inner node | the same with Rp = Rs (1 + Q^2) | the coil's form: a node with no capacitance |
| pn_tuned: noiseless tank tuned through R 100 kohm, C 10 pF | K^2 4kTR / (1 + (2 pi df RC)^2) / (2 df^2) | K from two runs, the tuning-port sum |
| missing / empty `.noise` output (a hook in the test removes it) | exit non-zero naming the file | |
| an unread subcircuit | exit non-zero naming it | |
| rppd and sg13_lv_nmos held by sources | 4kT/R within 2%; 4kT gamma gm, gamma 0.5 to 1.5; flicker as 1/f | the kit's noise does reach `.noise` this way |
| signoff mode at ss, -20 C | kT at -20 C | $SIGNOFF_* decks, nothing written outside $SIGNOFF_DIR |
| pn_branch: differential tank with a series Cb - R - Cb branch across it, R 5 ohm (x = w0 R Cb/2 = 0.03), R the only noise | kT / (Rp_eq C_eff^2 A^2 (2 pi df)^2), Rp_eq = (1 + x^2) / (w0^2 R C_s^2), C_eff = C_t + C_s / (1 + x^2)^2 (derived in the test's docstring) | the bank's switch: a device between two nodes whose h nearly cancel, read by its own charge pair |
| pn_branch_lossy: the same with R 100 ohm (x = 0.68) | the same | the 1 + x^2 terms (2.4 dB together); C_eff, not the frequency's C_t + C_s / (1 + x^2), sets the noise |
| --sides on pn_branch_lossy | the same; mirrored nodes' h within 2% | every mirrored node injected itself |

Each case lands within 1 dB at 100 kHz, 1 MHz and 10 MHz. Errors of the last run of the
file (commit of this table; figure minus closed form, dB, at 100 kHz / 1 MHz / 10 MHz):
ERRTABLE

## Cost

The estimate prints its cost: wall minutes, ngspice runs, ngspice-minutes and the
longest run, against a budget of 12 minutes wall on the schematic with three runs at
once (`budget_min`; a run over it says OVER, it does not fail). The R8 reading doubles
the ISF runs (a +dq and a -dq run a node, two for the switch's pair) and adds the
preset's two runs and run0 in turn before the rest; the cost is kept by the train: 24 phases
22 ns apart (0.53 us) instead of 32 phases 30 ns apart (1.0 us), and `run0`, run as
long as the train, replacing the separate uncharged reference, never by dropping a
corner, band or device. With 32 phases 30 ns apart, tt, low band took about 11.5
minutes wall (ISF transients of 1.4 us, 100 s each, on the shared machine). The test
file takes about a minute on 2 cores.

## First product runs (tt, Vtune 0.6 V, the circuit as of commit 21b08ca plus work in
progress; transistors, no layout)

| band | f0 | L(100k) | L(1M) | L(10M) | 1/f^3 corner | Leeson F=3 at 1M | largest share at 1 MHz |
|---|---|---|---|---|---|---|---|
| 0 | 1.043 GHz | -79.6 | -117.8 | -144.1 | 18.7 kHz | -127.3 | VBV filter rppd (xbias.xrvf), 46%, as a tuning port (K of VBV 785 MHz/V) |
| 1 | 0.826 GHz | -84.4 | -121.1 | -146.6 | 19.4 kHz | -128.9 | tail filter rppd (xtail.xrf), 33%, through the tail gate (K 294 MHz/V) |

All in dBc/Hz (estimate). The bench's VTUNE source (1 kohm) would add -116.7 (band 0)
and -121.9 (band 1) at 1 MHz; it is not in the figure.

## Limits

- It is an estimate. The ISF is read 12 to 20 ns after each charge: slower
  amplitude-to-phase conversion, and the slow nodes a fast charge disturbs, are left
  to the tuning-port term, which takes them at the DC operating point, not the
  oscillating one.
- Only the current at each device's first noise pin is taken, flowing out of the
  second (drain to source for a MOS). Gate-side noise (induced gate noise seen at the
  gate, gate leakage) and the correlation between a device's terminals are left out.
  A MOS varactor with drain and source joined shows no channel noise this way: its
  loss makes no noise in this estimate.
- White noise is taken at f0 for every harmonic; noise folded from 2 f0 and above is
  weighted by the same ISF samples (24 a cycle resolve up to about the 6th harmonic).
- Kinds that are noise sources are listed in the description; anything else is taken
  as noiseless. The kit's cap_cmim carries a 55 mohm series resistor that makes
  thermal noise, so the product lists it as a kind.
- Each charge's step is read 12 to 20 ns after it, less the drift the window before
  it showed; a response slower than that (the pair's gates, 10 kohm with about 2.2 pF,
  22 ns) is split between the step and the drift, and the drift left at the train's
  end is printed, not counted. At the gates it is large (about -130 Hz a fC at tt, low
  band): the gates' h comes out 2.3e11 rad/C read this way against 3.4e11 from levels
  alone. No device's noise reaches the tank only through the gates' h except the
  coupling capacitors and the gates' bias rppd, a few tenths of a percent together.
- The preset holds the varactor's bias nodes to 2 mV of VBV on average over the
  window; VBV itself starts at its operating point, which the swing moves by a few
  tenths of a mV over the run.
- It runs without mismatch (no samples); mirrored nodes assume a symmetric circuit.
- The circuit files must not change during a run; a run that differs from the
  reference before its first charge fails and says so.
