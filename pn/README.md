# pn: the phase-noise estimate

`pn/estimate.py` estimates the phase noise of an LC oscillator from ngspice runs. It is
an estimate, and says so on every line it prints: ngspice has no periodic steady-state
noise analysis, and its devices make no noise in a transient. The method is the
architecture's ("The estimate (R5)").

    python3 pn/estimate.py pn/chunktank.toml --corner tt --band 0     # by hand
    make pn BAND=1 CORNER=ff                                          # through signoff
    make pn-sides BAND=1 CORNER=tt                # both sides injected, outside CI

## Method

1. **Preset and settled runs.** The nodes listed under `[preset]` (the varactor's bias
   nodes, 2 Mohm with 19 pF, about 40 us) are preset as the benches do
   (benches/func.sp): `pre1` starts them and VBV at VBV's operating point (`.ic`),
   `pre2` starts them corrected by the mean offset from VBV that `pre1` measured over
   the window, and `run0` starts corrected once more; `run0` fails the estimate when an
   offset stays over `tol_mv` (2 mV). Every later run starts from the same `.ic`.
   `run0` runs the bench (EN high from t = 0, a kick at 1 ns) past `settle_ns` and
   on for the length of the injection train. It must be live and settled: at least 8 cycles and a swing that
   moves less than 2% across the window, or the run fails. For each slow node m, a
   pair of runs adds a DC current into m, +I in one and -I in the other (sized from the
   node's DC resistance, a `tf` at the operating point, for about 10 mV; each run's
   preset shifted by that current's DC effect); half the difference of the pair's
   frequencies and node means (each over its own run's whole cycles) gives df and dV_m.
   The partial K_m then solve df_j = sum_m K_m dV_jm over the pairs, with dV_jm the DC
   coupling (the `.noise` of step 4 carries it with its frequency dependence), except
   that where the preset's reference is a slow node itself, its pair holds the preset's
   nodes where they were and takes out what they drift by in the window, measured.
   The slow nodes are the nodes whose mean moves the tank (the tail gate, the varactor's
   bias nodes, VB, VTUNE). VBV is none: its only path to the tank is the varactor's bias
   nodes, 2 Mohm away, which the network carries with the line's own poles; as a slow
   node its K was a drift left over (-0.3 to -1.2 MHz/V) that put its transfer 10 to 30
   dB over the running tank's at 4 and 8 MHz.
   A slow node listed under `relax` (VTUNE) relaxes within the settle time through its
   own DC path (the bench's 1 kohm, about 20 ns), while the swing moves charge onto it at
   once (the varactor's gate charge follows the swing). Its pairs run from t = 0, and
   each reads the charge that came through that path, -integral of (v(t) - v(0)) / R_dc
   over the run (the node must be back within 2% of its largest excursion by the window);
   Q[x]_m, the charge a volt at slow node m, solves as K does.
   Why a pair (make transfer, below): a single run against `run0` reads the frequency's
   own drift in the window, about a kilohertz-scale difference from run to run, as part
   of the step; at tt, low band the tail gate's K came out 94, 127 and 108 MHz/V at steps
   of 1.5, 3 and 10 mV that way, and 125.5 and 125.8 MHz/V from pairs at 3 and 10 mV.
   Why a reference's pair holds them: VBV, when it was a slow node, moved them 0.94 V a
   volt at DC, so shifting them made its K the small difference of two large terms (12.7
   MHz/V at ff, high band, where the running tank shows under 1).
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
   every device of the bench and IP, with the slow nodes' correlation kept. At each
   relaxing node x the network draws the current d/dt sum_m Q[x]_m v(m) (a VCVS chain
   across a 1 F capacitor into a 0 V ammeter, read by a CCCS; all noiseless): nothing at
   DC, where x has relaxed as in the perturbed runs, and above x's own corner the charge
   moves x as in the running tank.
5. **Sum.**

       L_isf(df)  = sum_i [ <h_i^2 S_i,white> + <h_i sqrt(S_i,flicker(df))>^2 ] / (2 (2 pi df)^2)
       h_i        = h_a - h_b across device i's noise pins (0 at a node that is not fast),
                    or the pair's own h where the pins are a listed pair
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
  before it. (With the varactor's bias preset it is about 5 times smaller: 12 Hz a fC
  at the tail, see the runs below.)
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
fast nodes whose h nearly cancel (the bank's switch) is read by its own charge pair;
(4) the tail's source nodes are fast nodes. For (2) the other way, one single-charge run a slow node whose remainder is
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
xdut.xcore.xpair_gp/gn, xdut.xcore.tail, xdut.xcore.xtail_s1, .s2 and .g
(spice/tail.spice), xdut.xcore.xbank_bp/bn (spice/bandbank.spice) and
xdut.xcore.xvar_sp/sn (spice/varactor.spice). A renamed or removed node fails the run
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
| pn_branch: differential tank with a series Cb - R - Cb branch across it, R 5 ohm (x = w0 R Cb/2 = 0.03), R the only noise; the inner nodes' common mode tunes the tank and settles over 100 ns (noiseless) | kT / (Rp_eq C_eff^2 A^2 (2 pi df)^2), Rp_eq = (1 + x^2) / (w0^2 R C_s^2), C_eff = C_t + C_s / (1 + x^2)^2 (derived in the test's docstring) | the bank's switch: a device between two slow nodes whose h nearly cancel, read by its own charge pair. The reading before R8 (pn/estimate.py of commit 747413d, run by hand on this case) gave +11.0 dB at every offset, as it gave the product's switch 37% |
| pn_branch_lossy: the same with R 100 ohm (x = 0.68) | the same | the 1 + x^2 terms (2.4 dB together); C_eff, not the frequency's C_t + C_s / (1 + x^2), sets the noise |
| --sides on pn_branch_lossy | the same; mirrored nodes' h within 2% | every mirrored node injected itself |
| pn_relax: the tank of tests/cases/transfer/tanks.spice (relax_tank), whose node g moves it only through a charge cq A^2 v(g) that exists on vc while it runs and vc's own 1 kohm with 80 pF takes back; noise in rg (10 kohm at g) and rvc (1 kohm at vc) | [\|K Zvc (-j w cq A^2) Zg\|^2 4kT/Rg + K^2 \|Zvc\|^2 4kT/Rvc] / (2 df^2) | a relaxing node (`relax`): the charge read in the perturbed runs (cq A^2 within 3%) and put back in the network; with vc not listed as relaxing, L falls 2.7 dB (1 MHz) and 18 dB (10 MHz) under the closed form (a second test) |

Each case lands within 1 dB at 100 kHz, 1 MHz and 10 MHz. Errors of the last run of the
file (`pytest -rP tests/test_pn.py` prints them; figure minus closed form, dB, each the
same at 100 kHz, 1 MHz and 10 MHz):
pn_rlc +0.02, pn_rlcs +0.18, pn_tuned -0.11, pn_branch +0.13, pn_branch_lossy +0.00,
--sides on pn_branch_lossy +0.00 (the same at each offset: the cases' noise is white);
pn_relax -0.00, +0.02, +0.03 (100 kHz, 1 MHz, 10 MHz).
The whole file: 45 s on 2 cores (12 tests).

## Cost

The estimate prints its cost: wall minutes, ngspice runs, ngspice-minutes and the
longest run, against a budget of 12 minutes wall on the schematic with three runs at
once (`budget_min`; a run over it says OVER, it does not fail). The R8 reading doubles
the ISF runs (a +dq and a -dq run a node, two for the switch's pair) and adds the
preset's two runs and run0 in turn before the rest. The cost is kept by the train, 24
phases 22 ns apart (0.53 us) instead of 32 phases 30 ns apart (1.0 us), and by `run0`,
run as long as the train, replacing the separate uncharged reference; no corner, band
or device is dropped. With 32 phases 30 ns apart and two fast nodes fewer, tt, low band
took about 11.5 minutes wall (ISF transients of 1.4 us, 100 s each, on the shared
machine); now 9.8 (tt, low band) and 7.1 (tt, high band), see the runs below. The test
file takes about a minute on 2 cores.

The transients and DC runs take ngspice's KLU solver (the `options` of pn/chunktank.toml,
as signoff's header gives them); a deck with .noise adds `.options sparse`, since ngspice
45 stops on .noise under KLU. On the extracted core, tt, high band, KLU gave the same
figures as Sparse 1.3 (a func run alike to 7 digits; the DC transfer runs within 2e-7)
in about 55% of the time: most of a step's time was the factor of the matrix.

## Product runs after R8 (tt, Vtune 0.6 V, schematic)

`python3 pn/estimate.py pn/chunktank.toml --corner tt --band B` at commit d09aabd (the
circuit of commit 747413d, main before the standby switch), on the schematic with the
estimated wire loads: transistors, no layout, no mismatch. All figures in dBc/Hz
(estimate). Before R8 the same circuit gave -121.5 (band 0, last signoff run) and
-113.2 (band 1).

| band | f0 | L(100k) | L(1M) | L(10M) | 1/f^3 corner | Leeson F=3 at 1M | run cost |
|---|---|---|---|---|---|---|---|
| 0 | 0.9955 GHz | -85.2 | -122.1 | -146.3 | 4.7 kHz | -126.0 | 7.1 min wall, 22 ngspice runs, 16.8 ngspice-minutes, longest 1.2 min (an ISF run) |
| 1 | 0.8046 GHz | -90.8 | -124.5 | -146.9 | 5.0 kHz | -128.1 | 9.8 min wall, 30 ngspice runs, 25.6 ngspice-minutes, longest 1.2 min (run0) |

The bench's VTUNE source (1 kohm, not in the figure) would add -115.4 (band 0) and
-119.5 (band 1) at 1 MHz.

### Low band: the largest shares at 1 MHz, with hand estimates

f0 0.8046 GHz, differential peak A 0.566 V, L 10 nH, so C = 1 / (w0^2 L) = 3.91 pF
differential (7.83 pF a side) and the coil's Rp = (w0 L)^2 / Rs + Rs = 413 ohm.

| source | share | estimate | hand | how the hand figure is made |
|---|---|---|---|---|
| tail filter rppd xtail.xrf (tuning port, tail gate) | 16.0% | -132.5 | -131.8 | K^2 S_v / (2 df^2): K of the tail gate 115 MHz/V (partial), S_v of 12.4 kohm through its 57 pF low-pass at 1 MHz (w R C = 4.4): 3.15 nV/rtHz |
| coil resistor r1 (and r2, the same) | 12.7% | -133.5 | -135.9 (LC form), -133.4 (with the measured h) | kT / (Rp C^2 A^2 (2 pi df)^2) with one resistor's Rp (826 ohm); the LC form takes h_LP = 1 / (sqrt 2 C_se A) = 1.60e11 rad/C rms, the run read 2.12e11: the tank node's h is no sinusoid (a lobe of +3.7e11 and a flat part near -0.7e11 while the pair's device on that side conducts, and an in-phase part of 1.1e11 from the swing moving the varactor's capacitance), +2.5 dB. The coil's inner node: h_n1 = h_LP Rs / (w0 L_half) = 2.63e10 from h_LP, 2.57e10 read |
| varactor bias rppd xvar.xrv2 (xrv1 9.8%) (tuning port) | 10.6% | -134.3 | -132.2 to -135.5 | K^2 S_v / (2 df^2): K of SN 223 MHz/V, 1.02 Mohm on a node of 13 to 19 pF (12 pF coupling plus the varactor's 1.2 to 7 pF): 1.56 to 1.07 nV/rtHz at 1 MHz |
| pair xm2, xm1 | 10.0%, 9.9% | -134.5, -134.6 | both together 1.0 to 1.4 x the coil's share (the estimate 0.78 x) | a switching pair adds gamma (0.7 to 1) x the noise of the tank's whole loss (Andreani and Wang, JSSC 2005), of which the coil is 63 to 78% (Rp of the whole tank 260 to 320 ohm from A = c (2/pi) I Rp, I 2.3 mA, class-C factor c 1.2 to 1.5); the class-C pulse falls where h_LP is flat and small, so below it |
| bank's switch xbank.xms | 1.1% | -144.0 | 4.8% of the coil pair's (estimate 4.3%) | (Ron / Rs)(C_s / C)^2 = (2.06 / 6.28)(1.5 / 3.91)^2, Ron 2.06 ohm from the switch's own white noise (4kT / S) at tt, C_s = 3.0 pF / 2; x = w0 Ron C_s = 0.016. Before R8: 37.2%, 2.5 x the coil's |
| tail devices xmt, xmt2 and their degeneration xrs1, xrs2 | 1.5, 1.5, 1.9, 1.6% | | | before S1 and S2 were fast nodes: xmt 7.2%, xmt2 6.4%, xrs1 and xrs2 0.0%; the device's noise current is divided by 1 + gm Rs (gm about 18 mS, Rs 84 ohm: 2.5, 8 dB) |

The pair's two devices agree (10.0 and 9.9%; before R8 12.8 and 3.3%), and the tail
node's h (8.2e10 rad/C rms, mostly its mean: -7.9e10, the swing's amplitude turned into
phase by the varactor) sits well under the tank node's (2.1e11).

### High band: the largest shares at 1 MHz, with hand estimates

f0 0.9955 GHz, A 0.552 V: C = 2.56 pF differential, the coil's Rp 629 ohm.

| source | share | estimate | hand | how the hand figure is made |
|---|---|---|---|---|
| varactor bias rppd xvar.xrv2, xrv1 (tuning port) | 25.3%, 25.2% | -128.0, -128.1 | -126.6 to -129.9 | K^2 S_v / (2 df^2): K of SP and SN 426 MHz/V, 1.02 Mohm on 13 to 19 pF: 1.56 to 1.07 nV/rtHz at 1 MHz |
| coil resistor r1 (and r2) | 9.1% | -132.5 | -133.8 (LC form), -132.9 (with the measured h) | as in the low band: one resistor's Rp 1258 ohm; h_LP read 2.78e11 against 2.51e11 in the LC form (+0.9 dB) |
| tail devices: degeneration xrs1, device xmt | 4.4%, 2.9% | -135.6, -137.4 | | before S1 was a fast node: xmt 16.0% (-129.6), xrs1 0.0% (the same code but S1, a run on the way to commit d09aabd) |

The high band's figure moved little (-121.7 before S1 was a fast node, -122.1 after;
-121.5 before R8): there the varactor's bias resistors lead, as tuning ports, which R8
did not touch but for the preset.

## On the extracted core

Since the core is drawn, the estimate reads the core's extraction (make extract): nodes
below the core are flat (xdut.xcore.xpair_gp for xdut.xcore.xpair.gp), and a device of the
core is named by Magic's instance (xdut.xcore.x0 is the pair's XM1: drain LP, gate
xpair_gp, source TAIL); a resistor drawn as segments in series (the varactors' bias
resistors, 25 of 80 um a side; the tail filter's) is read segment by segment.
`signoff sim signoff/chunktank.toml pn --corner tt --at band=0`, extracted, at the commit
that added this section (the mean-area merge, 0.99174 GHz in func): f0 0.9887 GHz, A
0.568 V, L(1M) -122.78 dBc/Hz (schematic -122.1), Leeson -126.3; 18.7 minutes wall with
three ngspice runs at once beside other runs (22 runs, 46 ngspice-minutes, longest
3.3 min): the extraction's 539 capacitors and 63 resistor segments about double a run's
cost. The largest shares at 1 MHz: the coil's resistors 10.4% each (-132.6; by hand with
Rp 621 ohm and the run's C and A, -131.1 for the pair in the LC form, 1.5 dB under the
estimate, as on the schematic where the tank node's h reads above the LC form's); the tail's
degeneration (x39) 6.4%; the pair's devices x13 and x0 4.6% and 4.4% (mirrored, 0.2 dB
apart); the tail device (x34) 4.5%; the varactors' bias segments 1.0 to 2.3% each, about
25% a side together, as the schematic's single resistors (25.3%, 25.2%).

## Both sides injected (make pn-sides)

`make pn-sides BAND= CORNER=` runs the estimate with `--sides`: no mirror, every
mirrored node (LN, GN, the coil's n2, BN) and mirrored pair injected itself, and prints
each mirrored pair of devices (same kind, nodes mapped by the mirror map and `twins`)
with its two shares at 1 MHz and their difference; it exits non-zero when a pair
differs by more than 1 dB. Outside CI (a low-band run takes about 11 minutes wall).
One run a corner and band is to be tabled here; so far tt, on the circuit of commit
747413d, at commit d09aabd (later commits change no reading):

| corner | band | L(1M) mirrored / both sides | pair | shares at 1 MHz | dB |
|---|---|---|---|---|---|
| tt | 1 | -124.51 / -124.49 | coil r1 / r2 | 12.60 / 13.17% | -0.19 |
| | | | varactor bias xrv1 / xrv2 (tuning ports) | 9.73 / 10.52% | -0.34 |
| | | | pair xm1 / xm2 | 9.85 / 9.98% | -0.06 |
| | | | bank pull-downs xmp1 / xmp2 | 1.16 / 1.15% | +0.05 |
| | | | varactor coupling xcv1 / xcv2 | 0.55 / 0.55% | +0.01 |
| | | | gate bias rppd xrb1 / xrb2 | 0.31 / 0.25% | +0.87 |
| | | | varactors xmv1 / xmv2 | 0.05 / 0.05% | -0.31 |
| | | | bank capacitors xcb1 / xcb2 | 0.03 / 0.03% | +0.03 |
| tt | 0 | -122.06 / -122.04 | varactor bias xrv1 / xrv2 (tuning ports) | 25.07 / 25.18% | -0.02 |
| | | | coil r1 / r2 | 9.10 / 9.46% | -0.17 |
| | | | pair xm1 / xm2 | 3.44 / 3.52% | -0.10 |
| | | | varactor coupling xcv1 / xcv2 | 0.84 / 0.82% | +0.08 |
| | | | gate bias rppd xrb1 / xrb2 | 0.19 / 0.19% | +0.14 |
| | | | varactors xmv1 / xmv2 | 0.10 / 0.10% | -0.02 |
| | | | bank capacitors xcb1 / xcb2 | 0.05 / 0.05% | +0.08 |

Every mirrored pair agrees within 1 dB in both bands (largest 0.87 dB, the gates' bias
rppd in the low band at 0.3%; among pairs over 1%, 0.34 dB). These two runs marked
pairs under 1% "not held"; the script now holds every pair it prints. The high band's
run took 9.1 minutes wall (28 ngspice runs, 23.6 ngspice-minutes).

In the low band the run took 11.3 minutes wall (38 ngspice runs, 30.0 ngspice-minutes,
longest 1.2 min). The h read on each side: LP 2.119e11 / LN 2.116e11, GP 2.18e11 / GN
2.01e11, n1 2.57e10 / n2 2.62e10, BP 7.96e10 / BN 7.92e10 rad/C rms. The gates differ by
8%: their slow response (about -130 Hz a fC of drift left, see Limits) is read less
evenly than the others'; their devices are 0.3% each.

## The tuning ports with the tank running (make transfer)

The tuning-port term (step 4) takes the slow nodes at the DC operating point, with each
K_m from settled runs. `pn/transfer.py` holds that term to the running tank (design review
R22, R25, R26): for each port of `[transfer]` in the description and each modulation
frequency fm (0.3, 1, 4 and 8 MHz for the product) it measures the frequency deviation per
current injected at the port, and prints it beside what the estimate's network predicts.

    python3 pn/transfer.py pn/chunktank.toml --corner ff --band 0 [--port tail_gate] [--fm 1]
    make -j 2 transfer       # through signoff: ff, high band and tt, low band (outside CI)

- **Ports.** A current into the tail gate; the filter's chain (a current from VBT into
  the tail gate, where the filter resistor's noise enters, its segments lumped); VBV; the
  varactor's bias nodes SP and SN.
- **Measured.** A pair of transients from one preset (the estimate's own: `pre1`, `pre2`,
  checked on `run0`), one with I0 cos(2 pi fm (t - ts)) at the port from ts = 5 ns and one
  with its negative. The instantaneous frequency is one sample a period, from the output
  pair's rising zero crossings (interpolated), at the period's midpoint; over whole cycles
  of fm, after a lead (2.4 us at 0.3 MHz, 1.6 us at 1 MHz, 1 us above) that lets the tail
  filter's ring from the start fall, it is fitted by c0 + c1 t + Re{D exp(j 2 pi fm
  (t - ts))}, and half the difference of the two runs' D over I0 is the transfer. What the
  runs share (the bias network's own drift, about 125 kHz/us early in a run, and the
  integration's error) cancels; the table prints beside it what the + run alone would have
  read. The sine starts at its peak, so its charge has no mean and the slow nodes take no
  step.
- **Sized.** I0 gives the port node 2 mV at fm from its impedance at the DC operating
  point (.ac), or the port's own `dv_mv` (VBV: 20 mV at 0.3 MHz, 40 at 4 MHz, 200 at 8
  MHz, where 2 mV moves the tank less than the pair resolves; pn/chunktank.toml says why
  that is still linear); the node's swing that the pair itself shows (the same fit on the
  node's mean over each period) must lie within half and one and a half times it. Each
  repeat point (the tail gate at 1 MHz) is run again at a third of I0; the two must agree
  within 0.2 dB. Either miss fails the run.
- **Predicted.** One .ac at the DC operating point a port and fm, a unit AC current at the
  port and the output sum_m K_m v(m) of the estimate's own network (`tune_network`, with
  VTUNE's charge from the swing put back), K_m and that charge from the estimate's own runs
  and solution (`step_dc`, `step_preset`, `run0`, `submit_k`, `solve_k`: imported, not
  copied).
- **Printed.** A table a port: I0, the node's swing, measured and predicted Hz/uA with
  their phases, the ratio in dB and degrees, the + run alone against the pair in dB; the
  repeat; `largest_ratio_db` (the largest |ratio| over every point run), one
  `largest_ratio_db_PORT` a port and `repeat_db`; the cost in wall minutes and in the user
  + system CPU minutes of its ngspice runs. A failed or missing run, a dead or unsettled
  tank, the preset's offset, a swing out of its window or a repeat over 0.2 dB exits
  non-zero.
- **Cost.** 42 transients a run (5 ports, 4 fm, a pair each, and the repeat's pair), 2 to
  6 us each at 20 ps steps, and the estimate's 13 settled runs (K from pairs): 58 ngspice
  runs, 196 and 205 CPU-minutes and 111 and 114 minutes wall at aae48ff (`make -j 2
  transfer` beside a whole CI run on 8 cores), at most three ngspice runs at once a corner.
  One pair a point is the least the method allows: a run alone reads the drift.

### Known answers (tests/test_transfer.py)

Ideal 100 MHz tanks whose capacitance follows a control node (tests/cases/transfer/
tanks.spice, K = -20 MHz/V); each reading (and each prediction) against the closed form,
`pytest -rP tests/test_transfer.py` at commit aeed3ad, 8 s for the file on 2 cores:

| case | closed form | fm | measured | predicted |
|---|---|---|---|---|
| current into vc, R 10 kohm with C 10 pF (1.59 MHz) | K R / (1 + j f / fc) | 0.5 MHz | -0.09 dB, +0.0 deg | -0.11 dB |
| | | 5 MHz | -0.12 dB, -0.1 deg | -0.11 dB |
| current into x (R1 10 kohm, C1 1 pF, 15.9 MHz), reaching vc through a buffer and R2 10 kohm with C2 16 pF (0.995 MHz) | K R1 / ((1 + j f / f1) (1 + j f / f2)) | 0.3 MHz | -0.09 dB, -0.0 deg | -0.11 dB |
| | | 4 MHz | -0.12 dB, +0.0 deg | -0.11 dB |
| the first with the frequency drifting 1 MHz over 2 us (curved) | the same | 0.5 MHz | +0.01 dB (+ run alone +2.55 dB) | +0.12 dB |
| | | 5 MHz | +0.01 dB | +0.12 dB |
| current into g, which moves the tank only through a charge cq A^2 v(g) (cq 50 pF) that exists on vc while it runs and vc's R 1 kohm with C 80 pF (1.99 MHz) takes back; g: 10 kohm with 1 pF | K Zvc (-j w cq A^2) Zg | 1 MHz | -0.06 dB, -0.1 deg | -0.05 dB |
| | | 4 MHz | -0.08 dB, -0.2 deg | -0.05 dB |

The last case (relax_tank, `pytest -rP tests/test_transfer.py -k relax` at aae48ff) needs
the relaxing node: without it the prediction has no path from g to the tank. The repeat at a third of the current (first
case, 0.5 MHz) read -0.007 dB. The common
-0.1 dB is K as the settled runs read it (-19.75 MHz/V against -20: the tank runs at
99.89 MHz). A run whose output is removed, and a run that ngspice cannot run, each fail
the tool; under signoff every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

### Product (make transfer)

The design of the tuning path's third attempt (the filter of 3.1 kohm and 172 pF, the 2.0
Mohm varactor bias; design notes: "pn_1m toward -118 dBc/Hz at ff, high band"), extracted,
against the estimate with VTUNE's charge and without VBV's K (design notes: "The swing's
charge on VTUNE, and VBV without a K"). `make -j 2 transfer` at aae48ff, both points at
once beside a whole CI run (58 ngspice runs a corner; 196 and 205 CPU-minutes, 111 and 114
minutes wall). Every node swung within 6% of what it was sized for; the repeat at a third
of the current (tail gate, 1 MHz) read +0.084 dB (ff, 0) and -0.001 dB (tt, 1). VBV at 0.3
MHz was run at 2 mV there (+0.37 dB at ff, 0 and -2.45 dB, -35 degrees, at tt, 1: the bias
nodes move about 25 uV, under what the solver leaves on them) and again at 20 mV, as the
description now has it, with `python3 pn/transfer.py pn/chunktank.toml --corner C --band B
--port vbv --fm 0.3` at d1244b8 (the description of that commit); the table gives the 20
mV figures. Ratio measured over predicted in dB (phase in degrees); misses of 1 dB in
bold.

| corner, band | port | 0.3 MHz | 1 MHz | 4 MHz | 8 MHz |
|---|---|---|---|---|---|
| ff, 0 | tail gate | +0.41 (-0.2) | +0.37 (-1.7) | +0.29 (-6.5) | +0.20 (-13.4) |
| | filter's chain (VBT to the tail gate) | +0.43 (-0.1) | +0.47 (-1.3) | **+1.31** (-11.4) | +0.87 (-35.9) |
| | VBV | +0.99 (+1.1) | +0.74 (+3.1) | -0.62 (+3.1) | -0.16 (-0.9) |
| | SP | -0.10 (+0.5) | -0.05 (-0.1) | -0.04 (-0.8) | -0.07 (-1.5) |
| | SN | -0.12 (+0.7) | -0.03 (+0.0) | -0.06 (-0.3) | -0.09 (-0.4) |
| tt, 1 | tail gate | +0.05 (+6.5) | -0.06 (-0.3) | -0.22 (-6.5) | -0.46 (-12.7) |
| | filter's chain | +0.19 (+7.5) | +0.26 (+2.3) | +0.83 (-3.4) | +0.71 (-11.0) |
| | VBV | +0.16 (-2.9) | +0.35 (+2.4) | -0.28 (+0.7) | -0.46 (-3.6) |
| | SP | -0.29 (-0.1) | -0.28 (-0.5) | -0.34 (-1.1) | -0.42 (-1.6) |
| | SN | -0.13 (-1.5) | -0.20 (-0.8) | -0.24 (-0.2) | -0.28 (-0.2) |

The same design against the estimate as it stood before (feab907, on the pairs measured at
deb9f7b, the same figures to 0.01 dB as at aae48ff): tail gate +0.38 to +0.72 dB (ff, 0)
and -0.01 to +1.46 dB (tt, 1); filter's chain +0.42 to +1.58 and +0.20 to +1.82 dB; VBV -30
to +0.18 and -15 to -0.79 dB.

What it shows, with the miss in bold:
- Every port agrees within 1 dB at every fm at both points but the filter's chain at ff,
  high band, 4 MHz (+1.31 dB): at pn_1m's offset every port is within 0.75 dB.
- VTUNE's charge: the tail gate, 1.46 dB under the running tank at 8 MHz before (tt, low
  band), is within 0.5 dB at every fm now, and the chain within 0.9 dB at tt, low band.
- The miss that stays runs through VB (design notes, the same note): the pair's gates
  follow VB with about 20 ns and move the frequency while they move, through the pair's
  gate capacitance into the tail node, which no slow node's voltage carries. By hand: above
  the filter's pole the chain's noise falls as 1/df^4 against the ISF's 1/df^2, so the
  filter's rppd and the IREF leg, about 19% of L at 1 MHz (ff, high band), are about 1% at
  4 MHz, and 1.3 dB on them is about 0.01 dB on L.
- VBV, without a K of its own, is within 1 dB at every fm (at 2 mV its 0.3 MHz point read
  -2.45 dB at tt, low band; at 4 and 8 MHz hand-run pairs at 14 to 200 mV scatter by 1 to
  2 dB: a floor of the reading, design notes). Its terms are under 0.1% of pn_1m.
- The varactor's bias nodes agree within 0.45 dB at every fm.

## Limits

- It is an estimate. The ISF is read 12 to 20 ns after each charge: slower
  amplitude-to-phase conversion, and the slow nodes a fast charge disturbs, are left
  to the tuning-port term, which takes them at the DC operating point, not the
  oscillating one.
- The tuning-port term moves the frequency by the slow nodes' voltages, with what the
  swing does to them at once in each node's K and, at a relaxing node (VTUNE), as a charge.
  A frequency that follows a node's rate of change is not carried: the pair's gates push a
  displacement current into the tail node while they follow VB, and the filter's chain at
  ff, high band reads 1.31 dB over the estimate at 4 MHz (make transfer).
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
  band): the gates' h comes out 2.2e11 rad/C read this way against 3.5e11 from levels
  alone. No device's noise reaches the tank only through the gates' h except the
  coupling capacitors and the gates' bias rppd, a few tenths of a percent together.
- The slow remainder of a charge (the drift printed for each node) is left out of h and
  of L. At the tail (tt, low band: +12 Hz a fC against a step of -7.9e10 rad/C) it is
  (2 pi 12e15 / (7.9e10 w))^2 = 2.5% of the tail devices' part at 1 MHz, but at 100 kHz,
  if it lasts longer than about 1.6 us, it would rival the step: L(100 kHz) may be
  optimistic there. It has not been measured past the train (0.53 us).
- The preset holds the varactor's bias nodes to 2 mV of VBV on average over the
  window; VBV itself starts at its operating point, which the swing moves by a few
  tenths of a mV over the run.
- It runs without mismatch (no samples); mirrored nodes assume a symmetric circuit.
- The circuit files must not change during a run; a +dq run that differs from its
  -dq run before the first charge fails and says so.

## Both sides at ss and ff, the standby circuit (`make pn-sides`, commit 7624326, schematic)

Run once each, outside CI, two at once beside other work (so the wall times are long):

| corner, band | L(1M) both sides | largest mirrored-pair difference | pairs (share a side, dB apart) | run |
|---|---|---|---|---|
| ss, low band | -127.65 dBc/Hz | 0.66 dB (pair xm1/xm2) | coil r1/r2 17.3/17.9%, -0.14; pair 8.9/10.4%, -0.66; varactor bias 8.15/8.18%, -0.02; bank pull-downs 2.0/1.9%, +0.26 | 15.9 min wall, 36 runs, 42.4 ngspice-min |
| ff, high band | -115.23 dBc/Hz | 0.11 dB (gate coupling caps) | coil r1/r2 8.6/8.9%, -0.11; varactor bias 5.35/5.42%, -0.06; pair 2.94/2.88%, +0.09 | 13.8 min wall, 28 runs, 35.4 ngspice-min |

The mirrored estimate of the same points: ss, low band -127.66 (`signoff run` at b8bd0df),
ff, high band -115.24 (`make pn`): the mirror agrees with both sides within 0.02 dB.
With tt (first circuit, above) every corner has been run once with both sides; every
mirrored pair agrees within 1 dB.
