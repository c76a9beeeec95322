chunktank: the design review table
==================================

Each finding of the design review (round 1, R1 to R7; round 2, R8 to R12; round 3, R13 to
R27) and each case of the second review of the plan (cases 1 to 4), with its severity, the fix or the reason for
none, and the test or run that covers it. Runs are named by bench, corner and conditions;
every figure comes from the schematic (the runs before the core was drawn), unless a line says the
sizing sheet or the estimate. Severity: *binding* where the finding breaks a binding row of
the specification, *project* where it breaks a row of the project's own or a figure's
trust, *datasheet* where it only moves a figure that the datasheet prints.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The varactor's C-V step sat near Vtune 0.3 V: cover_lo_top fails at ss or
       function_freq at tt.
     - binding
     - Gates at VTUNE, source/drain AC-coupled and held at VBV 0.29 V through 1 Mohm.
     - ``make size``: the C-V midpoint of one varactor half is 0.60, 0.70 and 0.50 V at tt,
       ss and ff (0.45 to 0.75 V); ``tune`` prints ``steepest_mid_v``; the cover rows at
       ss and ff in ``signoff run``.
   * - R2
     - The swing window was taken at the smallest Rp with a class-B waveform: gate stress
       1.6 to 1.75 V at ff, high band, top of the range.
     - binding
     - BAND switches the tail (1.2 mA high, 2.3 mA low at tt); k 0.63; every swing taken
       at both tuning ends of each band at ss and ff with the class-C factor.
     - ``make size`` (swing and Vgd,max at both band edges, failing above 1.4 V);
       ``stress`` at ff, both bands, Vtune 0.1, 0.6, 1.1 V (whole run at b8bd0df: worst gate 1.404 V, worst drain 1.760 V, ff, low band, Vtune 0.1 V);
       ``tune.swing_min_mv`` at every corner.
   * - R3
     - Start-up gain taken at 0.8 GHz: 1.5 to 1.6 x at ss, -20 C, 0.71 GHz.
     - binding
     - Pair W 480 um L 0.18 um, coupling 1.59 pF (k 0.63), sized at the low band's lowest
       frequency at ss, -20 C.
     - ``make size``: k gm / 2 over the tank loss 2.02 x (low band, with the standby
       switch in place) and 2.23 x (high band).
   * - R4
     - Tuning-path noise was missing from the phase-noise budget: -106 to -122 dBc/Hz a
       term.
     - binding
     - Varactor bias 1 Mohm, VBV low-passed at 20 kHz, tail filter 12.4 kohm with 57 pF;
       the estimate prints each slow node's K and share, and the bench source's share
       beside.
     - ``make size`` (R4 rows); ``make pn``: the per-source table (whole run at b8bd0df, estimate: the varactor bias resistors -127.9 to -134.1 dBc/Hz a resistor, the tail filter's rppd -119.0 at ff, high band, the worst point, -115.24 in all).
   * - R5
     - The estimator would mis-weigh slow nodes and break the CI time.
     - project
     - Charge injection on fast nodes only; slow nodes as tuning ports; every device of
       the IP counted.
     - tests/test_pn.py: the tuned-tank case within 1 dB at 100 kHz, 1 MHz and 10 MHz;
       each pn run's cost in its log.
   * - R6
     - Enable dumps the tail's channel charge on its filtered gate: 20 to 30% current
       overshoot, about 1.6 V of gate stress after enable.
     - binding
     - The tail's current forms in saturation: its switch (ENT) closes about 0.15 us after
       EN, once VB is up, so its channel takes charge from the filter and never gives it.
     - ``stress`` starts from standby and takes its maximum over the enable stretch;
       ``startup`` prints the peak-to-final ratio, held to 1.05 by the project's row
       startup_overshoot (whole run at b8bd0df: t90 0.320 to 0.329 us, peak over final at most 1.000, 8 samples at ss, low band).
   * - R7
     - A dead oscillator passes the start-up row (t90 = 0).
     - binding
     - Every post script takes a frequency or a time only from a live (>= 250 mV) and
       settled (< 2% across the window) swing, and prints none otherwise.
     - ``startup`` at ss, low band, on a copy with the planted fault pair_gate_own_drain
       (commit 2aa18ff plus the patch): ``final_mv=7.8e-10``, no t90, the row fails as not
       measured; the planted fault failed function_swing_tt (2.3e-9 mV, ``signoff sim`` of
       func at tt on a patched copy of 7624326). With the core drawn, the benches simulate
       its extraction, so a slip in the pair's schematic reaches no bench: that fault now
       fails the core's LVS (signoff/core.toml), and the circuit fault aimed at func's
       swing row is ent_pulldown_on_en (the tail switches' gate pulled down on EN instead
       of its complement), run by ``signoff run``'s faults in signoff/chunktank.toml.
   * - R8
     - The estimate misreads the ISF where a response outlasts its window: the bank's
       switch 37% of -113.2 dBc/Hz at tt, low band; the pair's devices 12.8% and 3.3%.
     - binding
     - Each node read from a +dq run against a -dq run, each charge's step less the drift
       of the window before it; the bank's switch read by its own charge pair; the tail's
       sources S1 and S2 fast nodes; the varactor's bias preset as in the benches
       (pn/README.md, "The reading").
     - tests/test_pn.py: the series R-C branch cases (pn_branch, pn_branch_lossy) within
       0.13 dB at 100 kHz, 1 MHz and 10 MHz (the old reading: +11 dB); ``make pn-sides``
       at tt, both bands, first circuit: mirrored devices within 0.9 dB; ``make pn`` at tt,
       low band, this circuit: -124.4 dBc/Hz, the bank's switch 1.0%, the pair's devices
       8.3% and 9.3%; each run prints its cost (8.1 minutes wall there).
   * - R9
     - ``make tune BAND=0 CORNER=tt`` exits 2 on a fresh checkout; two targets at once
       share one folder.
     - project
     - Each target runs into its own folder and prints the one post log it finds there.
     - CI runs ``make tune BAND=0 CORNER=tt`` and fails with it.
   * - R10
     - Standby draws 2.63 mA at tt, 74% of running.
     - project
     - Switches below the tail devices' degeneration stop the tail current; the dummy went.
     - The project's row standby_current, from the ``standby`` transient: 0.238 to 0.243 mA at every corner and band (whole run at b8bd0df).
   * - R11
     - Each place for the standby switch breaks a row: in the drain, 1.53 V of gate stress
       after enable; in the source without a copy, 1.8 x start-up gain.
     - binding
     - The switch sits below the degeneration, copied at 1/12 scale under the IREF diode
       and the mirror, so the ratio holds; the low band's device is switched the same way.
     - ``make size``: start-up gain 2.02 x at ss; ``stress`` at ff runs EN rising and
       falling and BAND rising and falling, both bands, Vtune 0.1, 0.6, 1.1 V.
   * - R12
     - Benches that start at EN measure a recovering oscillator.
     - project
     - func, tune and push start from the running operating point (EN high from t = 0, a
       kick at 1 ns); no frequency unless the tail's filtered gate moves less than 0.2 mV
       across the window; only startup, stress and standby start from standby. The model
       bench (model/bench.py) runs each of its eight transistor points as func at that
       Vtune, with func's post script: the same start, preset and checks, and no point
       without a live, settled frequency.
     - ``func`` at tt, Vtune 0.6 V, both starts (the first circuit, design notes:
       "Benches that start at EN"): high band 0.999137 GHz, 548.0 mV from standby against
       0.998967 GHz, 551.4 mV running; low band 0.806107 GHz, 526.6 mV against
       0.806261 GHz, 531.9 mV; from standby the low band's tail gate was still 3.5 mV low at
       150 to 200 ns, and the new check refuses that frequency.
   * - case 1
     - Switching from the low to the high band while running overstresses the pair's gates.
     - binding
     - The low band's current is a second tail device switched in its source; no filtered
       gate moves.
     - ``stress`` at ff: the band stretches (hand-read stretches of ``signoff sim`` at f362f02: at most 1.402 V gate while BAND changes, against 1.5).
   * - case 2
     - A supply step moves the frequency through the varactor's coupling for microseconds.
     - project
     - None found within the phase-noise budget. Three attempts (design notes): 1, the
       cause located (the varactor's 1 Mohm bias returns over about 20 us); 2, bias
       200 kohm: 511 MHz/V, and 40 MHz/V would need 19 kohm, -117.5 dBc/Hz a resistor;
       3, the varactors' gates on a node that follows the tank's common mode: 82.6 MHz/V
       with a 4.5 kHz pole in the tuning path and 12% less swing. Each reverted.
     - ``push``, the step run: the project's row pushing_step, in signoff/pending with its
       figure.
   * - case 3
     - The frequency is measured while the varactor's bias still settles (11.4 mV, 1.2%).
     - project
     - func, tune and push preset the varactor's bias nodes; no frequency from a run whose
       offset stays over 2 mV.
     - ``func`` at tt: the offset was 11.4 mV without the preset, under 1.3 mV with it.
   * - case 4
     - Disabling the oscillator overstresses gates (1.62 V at ff).
     - binding
     - When EN falls, ENT falls within a nanosecond and the tail current stops; VB falls
       over about 0.2 us, after the tank has decayed.
     - ``stress`` at ff: the disable stretch (hand-read stretches at f362f02: at most 1.401 V gate over the 0.4 us after EN falls).
   * - R13
     - The headline row holds by 0.75 dB at the worst corner: pn_1m -115.75 dBc/Hz at ff,
       high band, extracted, the tail filter's rppd 40% of it.
     - binding
     - Three attempts (design notes: "pn_1m toward -118 dBc/Hz at ff, high band"): the
       filter's R a quarter (3.1 kohm) with 143 pF, -117.48; the varactor's bias doubled
       (2.0 Mohm), -117.65; the pole at the window's foot (172 pF, 177 kHz at tt with Z),
       -118.02 dBc/Hz at ff, high band (``make pn CORNER=ff BAND=0`` at 2617de5,
       extracted, estimate). With the estimate's K mended (R22) the same design reads
       -117.95 there (CI at 48c9863 and aae48ff): the margin is 2.95 dB, -118 missed by
       0.05 dB after three recorded attempts. What is left there is mostly the tank's own ISF, which
       reads 6.4 dB above the LC form at ff (AM-to-FM conversion, likely, not yet shown):
       the next lever, not built.
     - ``pn`` at every corner and band in ``signoff run`` (the share tables).
   * - R14
     - The phase-noise estimate costs close to half of CI (24 to 28 minutes wall a run).
     - project
     - Open: the estimate's rework (one settled start for all its runs, the extraction's
       long resistors as one instance, CPU time in its cost line) is not built yet.
       .ci/run prints its CPU time (user plus system) beside its wall time; until after
       0aee0f7 it read bash's times in a subshell and printed 0.0 (design notes: "CI printed 0.0 CPU-minutes"), and
       a zero now fails CI.
     - CI's log: wall time and CPU-minutes on its last line (at 0aee0f7: 7581 s wall with
       other runs on the machine, CPU not read; at aae48ff: 427.8 CPU-minutes, 5391 s wall
       beside ``make -j 2 transfer``; at 5f9af47, the machine otherwise idle: 360.0
       CPU-minutes, 3182 s wall, each estimate 26 or 32 runs and 18 to 23 minutes wall).
   * - R15
     - ``make tune BAND=0 CORNER=tt`` exits 2 on a fresh clone (no gdstk) unless the
       virtual environment was made by hand; .ci/run skipped the main command.
     - project
     - The Makefile makes build/venv from the pinned requirements.txt before any target
       that runs Python, and puts its bin/ first on PATH for signoff's scripts; .ci/run
       runs ``make tune BAND=0 CORNER=tt`` and stops if it fails.
     - .ci/run, which starts from a fresh clone with an empty HOME; ``make tune BAND=0
       CORNER=tt`` run in a fresh clone with an empty HOME before the landing.
   * - R16
     - The benches' frequency is neither settled (0.5% high against 30 us) nor converged
       in the time step (0.13% low against 2.5 ps).
     - project
     - Found: the drift of the long runs is Newton's error at the benches' reltol of 1e-4
       on the varactor's bias nodes (2 Mohm, 19 pF), 14 to 40 times the drift at 1e-6, and
       the step check reads mostly the same tolerance (design notes: "The settled state is
       the solver's"; note 64's cause withdrawn). ``make settled`` finds the settled state at
       1e-6 from the nodes' drift (three placing runs, their Jacobian, confirming runs of 1
       us); the benches read 0.15 to 0.19% high at tt and 0.50 to 0.52% low at ff against
       it, and the datasheet gives both errors. At ff, high band against the settled
       state model_agreement reads 0.737% (the benches' model) and 0.663% (a settled
       model), static pushing 20.20 MHz/V: both rows hold. Open: the benches are not moved to the
       settled state (a preset to the gate current's level and a tighter tolerance for the
       frequency benches; 1e-6 costs nearly three times a run).
     - ``make settled`` (tt and ff, both bands, Vtune 0.6 V) and ``make settled-rows`` (ff,
       high band, the model's points and a second supply) with this work's deck at
       ccb4642; hand-run decks at tt, high band at reltol 1e-4, 1e-5 and 1e-6; ``make
       steps`` at 2ed0850; ``make settle`` at ccb4642 (the two ff runs).
   * - R17
     - Halving the tuning path does not reach -118 dBc/Hz at ff, high band.
     - project
     - The budget's levers built one at a time, each with its hand estimate beside the
       estimate's (design notes: "pn_1m toward -118 dBc/Hz at ff, high band"): the
       filter's quarter R, -117.3 by the budget and -117.48 estimated; the varactor's bias
       doubled gave 1 dB on its term, not 3 (its rppd is an RC line at 1 MHz: 1.6 dB by
       hand); the pole lowered to 177 kHz at tt took the rest: -118.02.
     - ``make pn CORNER=ff BAND=0`` at 4cb56f7, 5838550 and 2617de5 (extracted).
   * - R18
     - The sizing sheet's filter pole leaves out the IREF diode's node (223 kHz printed,
       195 kHz true).
     - project
     - The sheet prints Z and the pole 1 / (2 pi (R + Z) C'), each tail device's Cgs in C'
       seen over 1 + (gm + gmb) Rs, since its degenerated source follows the gate (design
       notes: "The tail filter's pole"); the review's 195 kHz kept the whole Cgg. The
       filter's new sizes (3.1 kohm, 172 pF) are sized to the pole with Z.
     - ``make size``: 177 and 180 kHz at tt (high and low band); ``make filter``, an AC run
       of the extracted core at 2ed0850: 182 and 181 kHz at tt (ss 156 and 155, ff 213
       and 211), R + Z 4.95 kohm.
   * - R19
     - The CI budget cannot be reached by the levers first named (399 CPU-minutes).
     - project
     - Open: .ci/run prints its CPU time; the estimate's and the model bench's savings are
       not built yet.
     - CI's log.
   * - R20
     - The estimate injects at 24 phases; the specification says 32.
     - binding
     - Open: pn/chunktank.toml still has 24 phases; 32 comes with the estimate's rework,
       whose cost makes 32 affordable.
     - None yet.
   * - R21
     - The model's five points are func's, not make tune's reading.
     - project
     - Open: model/bench.py still runs benches/func.sp at each point.
     - None yet.
   * - R22
     - The tail filter's term reads about 0.5 dB low at ff, high band.
     - binding
     - Met at pn_1m's offset and at every fm but one. ``make transfer`` found four faults
       of the estimate's tuning-port term, all mended: one run against run0 read the
       frequency's drift as part of the step (now a pair of runs, +I and -I); VBV's run
       moved the varactor's bias nodes with it (now VBV has no K at all: its only path to
       the tank is those nodes, which the network carries); and VTUNE, which the bench's
       1 kohm relaxes within about 20 ns, carries the charge the swing puts on the
       varactor's gates at 4 and 8 MHz, which the perturbed runs (400 ns) see relaxed (now
       read in those runs and put back in the network). At aae48ff every port agrees within
       1 dB at 0.3, 1, 4 and 8 MHz at ff, high band and tt, low band, within 0.75 dB at 1
       MHz, but the filter's chain at ff, high band, 4 MHz: +1.31 dB (about 0.01 dB of L),
       cause shown by runs (the pair's gates following VB push a displacement current into
       the tail node; no slow node's voltage carries it), not mended (design notes: "The
       swing's charge on VTUNE, and VBV without a K").
     - The transfer table in pn/README.md (``make -j 2 transfer`` at aae48ff, VBV's 0.3 MHz
       point at d1244b8); tests/test_transfer.py (test_relaxing_node); tests/test_pn.py
       (test_held_preset_node, test_relaxing_node, test_relaxing_node_left_out).
   * - R23
     - The budget used the K ratio, not the measured excess.
     - project
     - Withdrawn by the review itself: neither figure stands once the bands are compared
       bin by bin.
     - Nothing to cover.
   * - R24
     - No known means halves the tail gate's transfer.
     - project
     - Not halved: the budget's other levers were built instead (R13, R17), and the tail
       gate's transfer is unchanged; the tail's degeneration and gm/ID stand as the
       sizing sheet gates them.
     - ``make size``.
   * - R25
     - A transfer check at 1 and 4 MHz alone passes a wrong correction.
     - project
     - The transfer check runs at 0.3, 1, 4 and 8 MHz; its known answers cover one and
       two poles below and above their corners.
     - ``make transfer`` at ff, high band and tt, low band (pn/README.md);
       tests/test_transfer.py.
   * - R26
     - One sine run reads the bias network's drift as modulation.
     - project
     - A pair of runs from one preset with the sine's sign reversed, half their
       difference, whole cycles, 2 mV on the node (VBV, which moves the tank through 2 Mohm,
       20 to 200 mV, its own linear RC), and a repeat at a third of the current.
       The estimate's K now comes from pairs too (R22).
     - ``make transfer``: repeat +0.084 dB (ff, high band) and -0.001 dB (tt, low band);
       the + run alone beside the pair (1 to 14 dB apart on VBV at 4 and 8 MHz);
       tests/test_transfer.py (a drift the pair cancels).
   * - R27
     - The filter's pole window excluded the filter as it stands.
     - project
     - The sheet gates the pole with Z at tt within 170 to 230 kHz.
     - ``make size``: 177 and 180 kHz at tt; ``make filter`` at 2ed0850: 182 and 181
       kHz.
