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
   over the window. It must be live and settled: at least 8 cycles and a swing that
   moves less than 2% across the window, or the run fails. For each slow node m, one
   more run adds a DC current into m (sized from the node's DC resistance, a `tf` at
   the operating point, for about 10 mV; its preset shifted by that current's DC effect)
   and gives K_m = df / dV_m, both measured over the same window.
2. **ISF of the fast nodes (second review, R8).** A reference transient, two
   transients per fast node (+dq and -dq at every charge) and two per listed node
   pair (+dq at one node and -dq at the other at the same instant, and the reverse).
   Every run carries the same pulse train on every injection node (same breakpoints).
   The charges fall `spacing_ns` apart, the k-th k/N of a cycle after a rising
   crossing extrapolated from `run0`'s window; the phases met are read from the
   reference run and weighted by the share of the cycle each stands for. In the window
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
   at the reference run's voltages at that phase, a 0 V ammeter in series with its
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

## Inputs

A description TOML (`pn/chunktank.toml` for the product, `tests/cases/pn_*.toml` for
tests): the bench's SPICE lines (with `{vdd}`, `{band}`, `{vtune}`), the IP instance,
the files to include (`upper` always, `leaves` and `header_extra` only outside
signoff), the fast nodes and their mirrors, the slow nodes, the output pair, settle
time, the noise kinds with their noise pins, and the values for Leeson's figure.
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

Each case lands within 1 dB at 100 kHz, 1 MHz and 10 MHz (the results are in the
test output; the three tanks came within 0.2 dB when written).

## Cost

The test file: about 20 s on 2 cores. One run of the product at tt, Vtune 0.6 V, three
ngspice runs at once: 5.5 minutes wall in either band (band 0: 15 ngspice runs, 14.3
ngspice-minutes; band 1: 17 runs, 13.4). The longest single run is an ISF transient
(1.4 us of circuit, 1.5 to 2 minutes). Signoff runs it once per corner and band: six
runs, about 33 minutes in all at three runs at once.

## First product runs (tt, Vtune 0.6 V, the circuit as of commit 21b08ca plus work in
progress; transistors, no layout)

| band | f0 | L(100k) | L(1M) | L(10M) | 1/f^3 corner | Leeson F=3 at 1M | largest share at 1 MHz |
|---|---|---|---|---|---|---|---|
| 0 | 1.043 GHz | -79.6 | -117.8 | -144.1 | 18.7 kHz | -127.3 | VBV filter rppd (xbias.xrvf), 46%, as a tuning port (K of VBV 785 MHz/V) |
| 1 | 0.826 GHz | -84.4 | -121.1 | -146.6 | 19.4 kHz | -128.9 | tail filter rppd (xtail.xrf), 33%, through the tail gate (K 294 MHz/V) |

All in dBc/Hz (estimate). The bench's VTUNE source (1 kohm) would add -116.7 (band 0)
and -121.9 (band 1) at 1 MHz; it is not in the figure.

## Limits

- It is an estimate. The ISF is read 10 to 25 ns after each charge: slower
  amplitude-to-phase conversion, and the slow nodes a fast charge disturbs, are left
  to the tuning-port term, which takes them at the DC operating point, not the
  oscillating one.
- Only the current at each device's first noise pin is taken, flowing out of the
  second (drain to source for a MOS). Gate-side noise (induced gate noise seen at the
  gate, gate leakage) and the correlation between a device's terminals are left out.
  A MOS varactor with drain and source joined shows no channel noise this way: its
  loss makes no noise in this estimate.
- White noise is taken at f0 for every harmonic; noise folded from 2 f0 and above is
  weighted by the same ISF samples (32 a cycle resolve up to about the 8th harmonic).
- Kinds that are noise sources are listed in the description; anything else is taken
  as noiseless. The kit's cap_cmim carries a 55 mohm series resistor that makes
  thermal noise, so the product lists it as a kind.
- The response to a charge must be over within the reading window (10 to 25 ns after
  it). At the pair's gates it is not: their 20 kohm bias rppd (RC about 18 ns) keeps
  the phase moving by about 25% between 6 and 28 ns after the charge, so the gates'
  h is read short. Their devices' share is a few percent.
- The settle time (400 ns) is far shorter than the varactor bias and VBV time
  constants (several us): those nodes are not at their oscillating steady state when
  K is taken, and K of SP and SN comes out unequal (627 and 539 MHz/V at tt, band 0).
- It runs without mismatch (no samples); mirrored nodes assume a symmetric circuit.
- The circuit files must not change during a run; a run that differs from the
  reference before its first charge fails and says so.
