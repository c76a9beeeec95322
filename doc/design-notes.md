# chunktank: design notes

Each design failure met on the way, with its cause and its fix. Figures name the run
that gave them; up to item 43 all come from the schematic, before any block was drawn,
unless a line says the model or the sizing sheet; from item 44 each says schematic or
extracted.

## First circuit

1. **The oscillator did not start: the tail had no current.** First `func` run, tt, high
   band: power 1.1 mW, no swing. Cause: the bias block's VBT port was never tied to the
   IREF diode inside it, so the tail's filtered gate floated at 0.13 V. Fix: the IREF
   diode's node is the tail reference VBT (a port of the bias block).
2. **The first live run oscillated at 1.20 GHz, not 1.0.** Cause: the devices' own
   capacitance was about 1.2 pF a side, not the 2.3 pF the plan's budget assumed. Fix: a
   fixed differential cap_cmim (XCFIX in the band bank) and a 9% larger bank capacitor;
   re-centred twice since, as the pair and the varactor bias changed (func at tt now
   1.0025 and 0.8024 GHz).
3. **The sizing sheet failed k, the start-up gain and the tail mirror.** `make size`:
   k = 0.48 (the pair's Cgd counts (1 + 1/k) times, so 0.6 pF of coupling was too little),
   k gm / 2 over the tank loss 1.57 x against 2 x at ss, -20 C, 0.71 GHz, and a tail
   current of 2.77 mA against 2.4 (the IREF diode had 5.2 um fingers, the tail 10 um).
   Fix: the IREF diode uses the tail's 10 um finger; the pair became W 480 um L 0.18 um
   (L 0.18 halves gds, a fifth of the tank's loss) with 1.59 pF coupling (k 0.63).
4. **Start-up gain and the swing ceiling pulled the low band's current two ways.** With
   2.77 mA the ceiling Vgd,max at ff, top of the low band, was 1.46 V (budget 1.4 V); with
   2.4 mA the gain at ss was 1.90 x. Fix: the pair change above, then the low band's extra
   tail trimmed to 77 fingers: 2.02 x at ss and 1.39 V at ff on the sizing sheet. Both are
   close to their bounds: the sheet is a hand budget, the stress and start-up benches are
   what the rows hold.
5. **Supply pushing 82 to 105 MHz/V at tt.** `push` at tt, high band, and a hand run at
   1.20 and 1.26 V: VBV moved 6.3 mV for 60 mV of VDD (0.105 V/V against the budget's
   0.02) and alone gave about 90 MHz/V: the plain 1 um NMOS and PMOS mirrors had too
   little output resistance. Fix: a cascoded NMOS mirror (its cascode gate from a diode
   stacked on the IREF diode) and a 3 um PMOS mirror: 22 and 15 MHz/V at tt (high, low).
6. **The plan's VB window (0.65 to 0.72 V) cannot hold with a replica.** VB follows the
   pair's VGS, which spreads about 0.2 V from ss, -20 C to ff, 85 C. What the window
   protects is held instead on the real VB: the ceiling Vgd,max (sizing sheet) and the
   headroom TAIL >= 0.15 V at ss; the replica's resistor was raised to 0.3 V so that VB
   sits near 0.72 V at tt. The sheet prints VB without gating it.
7. **The varactor's C-V midpoint fell to 0.42 V at ff.** Sizing sheet after the mirror
   change (VBV 0.195 V at ff). Fix: VBV 0.29 V at tt (14 kohm): midpoints 0.60, 0.70 and
   0.50 V at tt, ss and ff (R1: 0.45 to 0.75 V).
8. **Disabling overstressed the pair's gates: 1.62 V.** `stress` at ff, low band, Vtune
   0.1 V, worst at 2.437 us, 37 ns after EN fell. Cause: when EN fell, VB lost its current
   and fell through the replica diode within 30 ns, while the standby dummy's gate rose
   slowly through a small PMOS pass: the gates dropped under a tank still at full swing
   (second review, case 4). Fix: the dummy's gate is pulled to VDD by a PMOS on EN, so the
   dummy takes the tail current within a nanosecond and the tank stops before VB moves;
   it is released by a weak NMOS when EN rises, after VB is up (R6). Worst gate 1.469 V.
9. **VB and the dummy's release were too slow for a 150 ns settle.** `func` at tt, low
   band: the swing still grew 2.0% between 150-175 and 175-200 ns, so no frequency was
   taken (R7 check working). Cause: 50 uA charging about 7 pF on VB, and a dummy released
   over 0.3 us. Fix: a 100 uA replica, no decoupling capacitor on VB (the replica's 1 kohm
   with 2 pF gave a corner near 80 MHz, no help at 1 MHz), and a dummy released over about
   0.1 us: drift 0.1 to 0.2%.
10. **Buffer tail starved** (block bench, benches/blocks/cmlbuf_tb.sp). A 16x tail with its
    gate from a 2 um diode gave 0.34 mA and 220 mV at ss, 1.2 GHz: the tail's drain sits at
    VB - VGS, only 0.08 to 0.25 V. Fix: 24 fingers, a 32 um pair and 150 fF coupling: at
    least 344 mV at every corner. The buffer's current now follows VB (0.55 to 1.09 mA over
    corners).
11. **A cold operating point at ff, high band, can land on a non-physical point** (sizing
    sheet's .op: tail gate at -2.5e14 V, no error from ngspice). The sizing sheet steps
    BAND from VDD down with .dc and checks every voltage; the benches start from the
    standby operating point, where the tail's gate is a diode's.

Tool facts found on the way (for the known-tools notes): ngspice's `wrdata name$var.txt`
reads `$var.txt` as one variable name; ngspice has no wildcard in `save`, and `save all`
keeps every model-internal node (450 MB for 3.2 us of stress), hence the generated save
list; rppd has about 67 ohm um of end resistance on top of 260 ohm/sq.

## Corners and the second review

12. **The low band's top missed at ss by 0.06 MHz.** `tune` at ss, low band: 0.8234 GHz
    against 0.824. Fix: the bank's capacitor from 3.1 to 3.0 pF a side: 0.8298 GHz.
13. **The varactor's bias nodes drift for microseconds, and the swing moves their mean by
    11 mV** (second review, case 3). `func` at tt with a first and a preset run: the mean of
    the varactor's source/drain sat 11.4 mV above VBV over 150-200 ns, and presetting it
    lowered the high band's frequency from 1.0025 to 0.9901 GHz (1.2%); a 4 us `startup`
    run at tt, low band, showed the same drift still under way (0.8012 to 0.7983 GHz).
    A first preset held VBV's node at the wrong value (the .ic on the bias nodes pulled
    VBV 5 mV down through the 1 Mohm resistors); VBV is now held at its own operating
    point too. Fix in the benches: func, tune and push run each point twice and preset the
    nodes; the post script takes no frequency where the offset stays over 2 mV (measured
    -1.3 to +1.3 mV). The bank's fixed capacitor was then trimmed (0.78 to 0.73 pF) to
    re-centre: 0.9998 and 0.8070 GHz at tt.
14. **Phase noise at ff, high band: -110.7 dBc/Hz against -115.** pn at ff: the tail
    filter's rppd gave 63% of it through the tail gate's K of 960 MHz/V (the swing moves
    the frequency: the varactor's C-V midpoint sits at 0.50 V at ff and 0.70 V at ss, so
    at Vtune 0.6 V the varactor's average capacitance depends on the swing, with opposite
    signs at the two corners). The filter's R and C are the specification's. Fix: source
    degeneration of the tail, matched by the same unit under the IREF diode and its
    mirror: with 0.1 V (84 ohm) -115.1 dBc/Hz at ff, high band. A VBV that follows the
    varactor's threshold would keep the midpoint at 0.6 V over the corners and cut the
    swing's effect, but it would also take away the shift that now lifts the low band's top
    at ss (slow devices with the large capacitor corner), where the coverage has 4 MHz to
    spare: not done.
15. **A 60 mV supply step moves the frequency by 569 MHz/V for microseconds** (second
    review, case 2; `push` at tt, high band, the step run: 0.99980 GHz before the step,
    1.03392 GHz 1 us after it). The coil's tap carries the step onto both tank nodes, the
    varactor's coupling capacitors carry it onto the varactor's source/drain, and their
    1 Mohm bias resistors take about 20 us to pull them back, while VTUNE stays referred to
    ground. A bias resistor small enough to settle within 1 us (about 20 kohm) would cost
    about 17 dB of phase noise from those resistors. Not fixed: the project's row
    pushing_step stands in signoff/pending; the fix needs the varactor's reference, or the
    tank's supply, changed (for example VTUNE and VBV referred to the tank's common mode,
    or a regulated tap).
16. **The phase-noise estimate counted VBV twice.** The first tuning-port K of VBV was a
    total derivative (758 MHz/V at tt): a DC step of VBV moves the varactor's bias nodes
    too, whose own K the sum already holds. K is now solved less the slow nodes' linear DC
    coupling (tf at the operating point), which the .noise carries with its 8 kHz RC; what
    a node does only while the tank runs (the tail gate moving the varactor nodes' mean
    through the swing) stays in its own K. VBV's K fell to -25 MHz/V and the high band at tt
    went from -119.4 to -120.4 dBc/Hz.
17. **Degeneration raised the low band's phase noise at tt.** pn at tt, low band: -122.3
    dBc/Hz before the tail was degenerated (with the 508 kohm varactor bias), -113.2 with
    0.1 V of degeneration and -108.0 with 0.15 V, the ISF terms of every device up 10 to
    15 dB (the bank's switch, the second tail and its switch, even the coil's resistors,
    whose noise did not change), while the high band and the other corners moved little.
    A rise of every device's ISF term at once points at the phase response to the injected
    charge, not at the devices: likely a slow amplitude-to-phase memory in the low band's
    tail (the second tail's drain node behind its switch) that the 30 ns windows read as
    phase, or a limit of the estimate there. Not resolved in this landing: 0.1 V is kept
    (the least bad of the three: worst -113.2 dBc/Hz at tt, low band, against -110.7 at ff,
    high band without degeneration), and pn_1m stands in signoff/pending. Later found to be
    the estimate's reading, not the circuit (item 29).
18. **With the varactor preset, pushing at ss, high band, rose to 41 MHz/V** (push at ss,
    0.15 V degeneration; 23 MHz/V without the preset). Without the preset the swing's shift
    of the varactor nodes' mean partly cancelled the rest of the pushing, by chance; the
    preset figure is the settled one.

## A true standby and the review's repairs

19. **Standby drew 74% of the running current** (design review R10). The standby dummy kept
    the tail current flowing from VDD: 2.63 mA at tt with EN = 0. Fix: an NMOS switch below
    each tail device's degeneration (spice/tail.spice: 96 um under the main tail, two 176 um
    in series, BAND over ENT, under the low band's device), copied at 1/12 scale under the
    IREF diode's and the cascoded mirror's degeneration (8 um, always on), so the mirror
    ratio holds; the dummy and its gate VBD went. `standby` at tt, high band: 0.243 mA
    before EN rises and after it falls (the IREF diode, the PMOS mirror's diode, VBV and
    VBMID: 0.24 mA by the plan).
20. **Without the dummy the filter corner rose to 232 kHz in the high band** (`make size`,
    tt). XMT2 no longer sits in triode with its drain cut: with its source switches open its
    channel is gone, and the filter lost 1.6 pF of gate. Fix: XCF from 170 to 173 um a side:
    226 and 220 kHz at tt (high, low band).
21. **The first switch gate rose too soon: 1.51 V of gate stress at enable** (`stress` at
    ff, high band, Vtune 0.1 V, 52 ns after EN; 1.39 V once settled). ENT rose within 50 ns
    of EN through a W 1 um, L 4 um PMOS, while VB was still 45 mV under its final value, and
    the swing grew on gates that sat too low. Fix: a W 0.5 um, L 16 um PMOS, about eight
    times weaker: ENT passes the switches' threshold about 0.15 us after EN, when VB is
    up, and the worst gate over the enable stretch fell to 1.395 V (a hand run of the same
    deck, 1.2 us). In standby the tail's source floats up with TAIL when VB rises, which
    lifts the filtered gate by 24 mV before the switch closes; the channel that forms then
    takes 12 mV of it back, and the rest decays with the filter's 0.7 us (the swing peaks
    0.5% over its final value).
22. **The README's main command failed on a fresh checkout** (design review R9). `make tune`
    printed build/.../tt_band_0/post.log while signoff names the run folder tt_band_0.0,
    and two targets at once shared signoff's default folder. Fix: each target runs into its
    own folder (build/tune/CORNER_bandBAND, build/pn/CORNER_bandBAND) and prints the one
    post log it finds there; CI runs `make tune BAND=0 CORNER=tt` and fails with it.

## Settled benches, supply-step pushing and two margins (design review R12)

23. **Benches that start at EN measured a recovering oscillator** (design review R12). func,
    tune and push now start from the running operating point: EN is high from t = 0
    (benches/lib/drive.spice, en0 = {vrun}; startup and stress keep en0 = 0 and start from
    standby), and a fixed 20 uA, 1 ns kick at 1 ns leaves the balanced state. The post script
    takes no frequency unless the tail's filtered gate moves less than 0.2 mV across the
    window (mean of its last 5 ns less its first 5 ns): with the filter's 0.7 us, such a gate
    lies within about 3 mV of its final value, about 1.5% of the tail current. Both starts,
    func at tt, Vtune 0.6 V, schematic, this branch (the tail keeps its current through the
    standby dummy XMD in standby):

    | band | start | frequency (GHz) | swing (mV) | power (mW) | tail gate drift (mV) |
    |---|---|---|---|---|---|
    | high | standby, EN at 10 ns, kick at 20 ns | 0.999137 | 547.99 | 3.0060 | +0.119 |
    | high | running, kick at 1 ns | 0.998967 | 551.36 | 3.0321 | -0.037 |
    | low | standby, EN at 10 ns, kick at 20 ns | 0.806107 | 526.57 | 4.2755 | +0.246 |
    | low | running, kick at 1 ns | 0.806261 | 531.90 | 4.3532 | -0.061 |

    From standby, the low band's tail gate sat 3.5 mV under its running value at 150 to
    200 ns (0.4068 against 0.4103 V) and still rose; the post script refuses that run's
    frequency. The running start moves the frequency by -0.17 and +0.15 MHz, the swing by
    +0.6% and +1.0%, the power by +0.9% and +1.8% (high, low band). With the tail switched
    off in standby (the second revision), the standby start's error grows (R12: 20 to 40 mV
    of dip); the running start does not depend on it.
    The varactor preset (item 13) is now in one file of control lines,
    benches/lib/preset.spice, included by func, tune and push (twice by push). Two changes
    made it exact enough for a pushing margin, where 0.1 mV of common offset on the
    varactor's source/drain is about 1 MHz/V at ss: each mean is taken over the whole cycles
    between 150 and 200 ns (a mean over 50 ns that ends mid-cycle carried up to about 0.4 mV
    of the 0.3 V swing on those nodes), and the third run starts the nodes' common mode on
    the secant through the first two runs (their difference one fixed-point step on). The
    residual fell from up to 0.43 mV (push at ss, high band, fixed point, 150 to 200 ns) to
    0.003 mV (the same bench after both changes); one circuit (item 26's) read 37.70 and
    36.77 MHz/V with the two earlier forms of the preset and 38.81 with this one.

24. **Supply-step pushing, attempt 2: the varactor's bias resistors at the noise budget's
    bound** (second review, case 2; row pushing_step, 40 MHz/V). Changed: XRV1/XRV2 from
    1.02 Mohm (0.5 x 2000 um) to 200 kohm (0.5 x 392 um), so the bias nodes (about 19 pF)
    return with 3.8 us instead of 19 us. Noise by hand, per resistor at 1 MHz,
    K^2 S_v / (2 df^2) with S_v = 4kTR / (1 + (w R C)^2), K = 264 MHz/V (one resistor moves
    one of the two varactors: half the high band's 528 MHz/V at tt, Vtune 0.6 V): -134.0
    dBc/Hz at 1.02 Mohm, -126.9 at 200 kohm, at the -127 budget of a tuning-path term (the
    estimate read 508 kohm 5 dB higher than this hand figure, so by its reading 200 kohm
    is over the budget). `push` at tt, schematic, running start (this branch before the
    bank and bias changes of items 26 and 27, and before the preset's last form in item 23:
    fixed-point steps over 150 to 200 ns, about 1 MHz/V of noise on mhz_per_v):

    | band | bias R | mhz_per_v | mhz_per_v_step | f (GHz) |
    |---|---|---|---|---|
    | high | 1.02 Mohm | 21.52 | 605.11 | 0.99897 |
    | high | 200 kohm | 23.97 | 511.48 | 1.00420 |
    | low | 1.02 Mohm | 12.63 | 330.18 | 0.80626 |
    | low | 200 kohm | 12.68 | 283.59 | 0.80903 |

    0.77 of the shift is left after 1 us (e^(-1/3.8)), as the figures show. Meeting 40 MHz/V
    this way needs a time constant under 0.36 us (19 kohm), -117.5 dBc/Hz a resistor, 10 dB
    over the term's budget and over -115 for the two resistors alone. Reverted.
25. **Supply-step pushing, attempt 3: the varactors' gates follow the tank's common mode.**
    Changed: the varactors' gates on a node G fed from VTUNE through 3.7 Mohm (rppd 0.5 x
    7300 um) and coupled to LP and LN by 1.46 pF each, which replace the bank's fixed
    differential 0.73 pF (G is a virtual ground for the tank's differential mode, so the
    tank's load is unchanged); the benches' preset also started G at its window mean. A step
    then lifts G (0.83 of it, a hand run at tt, high band) as the coupling capacitors lift
    the source/drain (0.92), and both return with similar time constants, so the varactors'
    VGS moves 5.5 mV for the 60 mV step, where with G held it moves about 0.75 of the step
    (by the capacitances: 12 pF of coupling against about 4 pF of varactor). `push` at tt,
    schematic, running start:

    | band | mhz_per_v | mhz_per_v_step | f (GHz) | swing (mV) |
    |---|---|---|---|---|
    | high | 25.23 | 82.61 | 0.99533 | 485.8 |
    | low | 12.18 | 27.87 | 0.78657 | 501.3 |

    What is left after 1 us comes with VGS held: both terminals sit about 50 mV higher
    against the bulk (VSS), and body effect and the source/drain junctions lower the
    capacitance; the tap at VDD and a bulk at VSS leave no node to refer it to. Costs: a pole
    at about 4.5 kHz between the VTUNE pin and the frequency (3.7 Mohm with about 9.5 pF on
    G), which a charge-pump loop around the oscillator would have to live with; the swing at
    the divider input fell 12% in the high band (551 to 486 mV; cause not isolated); G's
    resistor by hand, K^2 S_v / (2 df^2) with K = 0.76 x 528 MHz/V (the part of G's noise
    that reaches VGS) and S_v = 4kT / (R (w C)^2), R = 3.7 Mohm, C = 9.5 pF: -129.9 dBc/Hz,
    inside the -127 budget.
    It meets 40 MHz/V in the low band only, misses it by 2x in the high band, moved the
    low band's centre down 2.4% (0.8063 to 0.7866 GHz) and costs the swing and the pole:
    reverted. The frequency after the step for the design and both attempts is
    doc/img/push_step.png (generator doc/img/push_step.py, from the three push runs at tt,
    high band).
26. **Supply pushing at ss, high band: 41.80 MHz/V with the running start** (push at ss,
    band 0, schematic; 39.98 with the standby start, which the row passed by 0.05%). A hand
    run at 1.08 and 1.14 V (running start, preset) printed the bias nodes: VBV rose 3.02 mV
    (0.050 V/V, the budget's 0.02), VB 9.0 mV, VBMID 1.8 mV, VBT 0.1 mV, TAIL 12.6 mV, the
    tank's swing 2%. A third run at 1.14 V with Vtune raised by VBV's rise (0.603 V), so that
    the varactor's gate-to-bias voltage was that of 1.08 V, left 15.8 of the 41.8 MHz/V: the
    VBV term was 26 MHz/V against the budget's 7, and K there 518 MHz/V. Cause: at ss, 1.08 V
    the bias block's cascoded NMOS mirror has no headroom: its cascode XMNC has 29 mV
    across it (PA 0.442 V, NA 0.413 V, operating point), so the PMOS mirror's reference
    current rises 0.84% for 60 mV of supply, and every PMOS-mirrored reference with it
    (VBV is that current times 14 kohm); the VBV leg's own PMOS XMPV (L 3 um) added about
    0.4 mV. The root is outside the VBV leg (the mirror's cascode bias: lower the cascode
    gate or the PMOS diode's VSG so that XMNC keeps about 0.1 V at ss, 1.08 V). Fix inside
    the leg: XMPV at L 9 um (W 75 um, 15 fingers of 5 um, the same W/L): VBV then rises
    2.80 mV, and push at ss, high band, reads 38.81 MHz/V (41.30 with L 3 um, the same
    bench and bank), 3.0% under the limit; the 2% that the project keeps asks 39.2 or less.
    VBV itself moved +0.7 mV at tt and +1.5 mV at ss. (The hand runs above took the preset
    by fixed-point steps, about 1 MHz/V of noise; the bench figures here, its last form.)
    The longer XMPV has a cost at enable: when EN rises, the PMOS mirror's gate PA dips
    38 mV within 0.5 ns, and the channel charge of the 675 um^2 gate leaves through its
    drain VP4, a node of 14 kohm and little capacitance: VP4 falls to -0.48 V for about
    1 ns (stress at ff, high band, Vtune 0.1 V: worst drain XMPV, 1.800 V from drain to
    bulk at 10.56 ns, against 2.0; 1.21 V with L 3 um, where the README's last whole run
    read 1.751 V as the worst drain there). The same PMOS alone, its gate stepped by 38 mV
    in 0.8 ns into 14 kohm, swings its drain to -1.08 V (L 3 um: +0.09 V). The channel's transit time
    at L 9 um is tens of ns, so the quasi-static model's charge partition overstates the
    pulse; a capacitor of about 1 pF on VP4 would hold it either way, but the VBV leg's
    listed devices (XMPV, XRV0, XRVF, XCVF) were this change's scope, so it is left as
    found. VBV does not see it (400 kohm and 20 pF). startup at ss, low band, 2 mismatch
    samples, after both changes: t90 0.0627 us, peak over final 1.0006, final 563 to 569 mV.
    Push at every corner and band after the change (schematic, this branch, running start):

    | corner | band | mhz_per_v | mhz_per_v_step | f (GHz) | swing (mV) |
    |---|---|---|---|---|---|
    | tt | high | 18.73 | 604.46 | 0.99960 | 551.6 |
    | tt | low | 10.94 | 330.02 | 0.81322 | 537.2 |
    | ss | high | 38.81 | 457.99 | 1.04586 | 600.9 |
    | ss | low | 10.06 | 163.55 | 0.82139 | 577.2 |
    | ff | high | 23.36 | 466.01 | 0.94115 | 439.6 |
    | ff | low | 17.11 | 300.19 | 0.79473 | 459.3 |
27. **The low band's top at ss: 0.8354 GHz against 0.824, 1.4% of margin** (tune at ss,
    band 1, standby start, README's last whole run). The bank's capacitors from 3.0 to
    2.88 pF a side (44.8 to 43.9 um square): tune at ss, band 1, running start, 0.84381 GHz
    at Vtune 1.1 V (2.4% over 0.824). Coverage at every corner and band after the change and
    item 26's (tune, schematic, this branch, running start; limits: high band down to 0.97
    and up to 1.03, low band down to 0.776 and up to 0.824 GHz):

    | corner | band | lowest (GHz) | highest (GHz) | least swing (mV) | steepest KVCO (MHz/V) |
    |---|---|---|---|---|---|
    | tt | high | 0.85144 | 1.16430 | 443.6 | 529.0 |
    | tt | low | 0.72017 | 0.87714 | 482.2 | 328.1 |
    | ss | high | 0.83774 | 1.13750 | 500.7 | 701.9 |
    | ss | low | 0.70056 | 0.84381 | 525.4 | 393.1 |
    | ff | high | 0.86897 | 1.18120 | 376.3 | 667.0 |
    | ff | low | 0.74324 | 0.91236 | 421.8 | 360.7 |

    The low band's bottom at ff moved from 0.73836 to 0.74324 GHz (4.2% under 0.776); func
    at tt, low band, reads 0.81322 GHz (0.80626 with 3.0 pF), inside 0.776 to 0.824.
28. **The mirror's cascode had no headroom at ss** (the cause found in item 26). At ss,
    1.08 V, -20 C the cascode XMNC of the bias block's NMOS mirror kept 27 mV across it
    (operating point of spice/bias.spice: PA 0.444 V, NA 0.417 V), because its gate was one
    diode's VGS above VBT and VGS is largest there. Fix: the gate is set by a 2.4 kohm rppd
    (XRIC, 0.24 V at 100 uA) above VBT in place of the stacked diode, so NA follows the
    mirror's own source: 0.30, 0.32 and 0.34 V at ff, tt and ss (operating points), and the
    cascode keeps 0.10 V at ss, 1.08 V. VBV now rises 0.63 mV for 60 mV of supply at ss (3.0
    mV before; 0.44 mV at tt), so XMPV went back to L 3 um (W 25 um), which also ends the
    -0.48 V pulse on VP4 at enable that the L 9 um device gave. The IREF pin sits 0.15 V lower
    (0.75 V at ss, 1.08 V), more room for the current source that feeds it. VBV moved -2 to
    -8 mV and VB -3 to -14 mV over the corners; the varactor's C-V midpoint is 0.60, 0.70
    and 0.49 V at tt, ss and ff (`make size`).
29. **The estimate misread the ISF** (design review R8; pn/README.md, "The reading").
    Probe runs at tt, low band, on the first circuit (-113.2 dBc/Hz, the bank's switch 37%)
    found four faults in the reading, none in the circuit: a phase drift of the
    integration itself (-160 mrad over the 1 us train for +dq and -dq alike at the coil's
    inner node, +17 mrad with a 5 ps step), read as a response to every charge; a real slow
    response at the tail carried from one 30 ns window into the next; the bank's switch read
    as the difference of BP's and BN's h, each 13 times its own; and the tail's source S1
    behind the degeneration taken as held, so the tail device lost its 1 + gm Rs and the
    degeneration resistor its noise. Fix in pn/estimate.py: each node read from a +dq run
    against a -dq run, each charge's step less the drift of the window before it, the
    switch by its own charge pair, S1 and S2 fast nodes, the varactor's bias preset as in
    the benches. A known-answer case with a series R-C branch across the tank
    (tests/cases/pn_branch*) lands within 0.13 dB; the old reading gave +11 dB there. On the
    first circuit at tt the low band reads -124.5 dBc/Hz (switch 1.1%, hand estimate 4.8%
    of the coil's share, estimate 4.3%; the pair's devices 10.0% and 9.9%) and the high band
    -122.1; with real injections on both sides the mirrored devices agree within 0.9 dB
    (`make pn-sides`). Item 17's rise with degeneration was this reading.

## The corner crossings

`make crossings` once, at commit fc021a4 (schematic, estimated wire loads): func in both
bands (Vtune 0.6 V, running start) and stress in the high band (standby start, EN and
BAND both ways, Vtune 0.1, 0.6, 1.1 V) at four crossings of the locked corners. Every
swing and stress figure met its limit (swing >= 250 mV, gate <= 1.5 V, drain <= 2.0 V);
no block stopped working, so no row was added. func's frequency is printed, not held
(the locked frequency rows are typical alone; coverage is held at the locked corners).

| crossing | devices, R and C | temp, supply | func f hi / lo (GHz) | swing hi / lo (mV) | power hi / lo (mW) | stress gate / drain, worst Vtune (V) |
|---|---|---|---|---|---|---|
| ss_rcbest_cold_low | ss, bcs | -20 C, 1.08 V | 1.0425 / 0.8552 | 486.3 / 478.0 | 2.61 / 3.79 | 1.129 / 1.471 |
| ff_rcworst_hot_low | ff, wcs | 85 C, 1.08 V | 0.9380 / 0.7617 | 549.2 / 536.7 | 2.73 / 3.92 | 1.114 / 1.443 |
| ff_cold_high | ff, typical | -20 C, 1.32 V | 0.9777 / 0.8024 | 572.7 / 563.1 | 3.43 / 4.91 | 1.363 / 1.705 |
| ss_hot_high | ss, typical | 85 C, 1.32 V | 1.0079 / 0.8173 | 519.5 / 503.7 | 3.23 / 4.67 | 1.364 / 1.708 |

The issue names res and cap only for the first two crossings; the last two take the
typical resistor and capacitor corners. The worst stress is below the locked ff corner's
(1.402 V gate, 1.759 V drain at ff, 1.32 V, 85 C, res and cap bcs).

## Found by the whole run

30. **The planted fault stopped the func deck instead of failing its row.** `signoff run`
    at b8bd0df: with the pair's gates coupled from their own drains (the planted fault
    pair_gate_own_drain) the output is dead, the preset's `meas ... when` found no
    crossing, and the deck ended on "Wrong format in line 'alterparam vsp0='": a crash,
    no catch. Fix in benches/lib/preset.spice: under 50 mV peak to peak at OUTP the window
    is the plain 150 to 200 ns. `signoff sim` of func at tt, high band, on a patched copy
    of 7624326: swing 2.3e-9 mV, function_swing_tt missed, no frequency; the live low band
    reads as before (0.810632 GHz, 528.4 mV).
31. **The estimate refused its own good run at ff, high band.** The same whole run: ngspice
    printed "Warning: singular matrix" on the tuning-noise deck's operating point right
    after an OSDI note, on one line, so the check that forgives that warning once gmin
    stepping has completed (it matched the line's start) read it as an error. Fix in
    pn/estimate.py: the warning is taken out of the line and the rest checked; a test in
    tests/test_pn.py. `make pn BAND=0 CORNER=ff` then gave -115.24 dBc/Hz.
32. **`make tune` still failed on a clean clone** (.ci/run at 7624326+docs, this session).
    The target's folder and print were right, but signoff sim itself exits 1 when a row
    misses, and with --at band=0 it holds cover_lo_bottom to the high band's curve
    (0.851 GHz against 0.776): every `make tune BAND=0` "failed". Fix in the Makefile: the
    exit status is printed, and the target fails only without one post log holding the
    band's reach (f_lowest_ghz and f_highest_ghz). Rerun by hand in that clone: the table
    printed and the target ended 0.

## The layout rule check

33. **The rule check failed two lines at exactly the limit.** First `pytest
    tests/test_rules.py`: m1e_ok (0.22 um beside a 0.5 um line) gave one M1.e violation,
    and so did each case that sat exactly on its space. Cause: in layout/rules.py's band
    clipping, an edge parallel to the wide line was kept when it lay within the band
    widened again by the 1e-6 um tolerance, so a space equal to the limit counted as less.
    Fix: a parallel edge is inside only if it lies in the band as drawn (EPS < v <=
    space - EPS); the five cases at the limit pass, the planted ones still fail.
34. **The wide-metal check took 14 s on 3600 lines.** A made-up Metal1 array (60 x 60
    lines, 0.5 um wide, not committed): every wide edge was compared with every metal edge.
    Fix: the metal edges are filed in grid cells of 20 spaces, and each wide edge meets
    only the edges filed in its own cells: 2.4 s for the same array, same counts.

## Drawing the core's blocks

The first drawn block is the pair (layout/pair.py, doc/img/pair_layout.png). Each failure
below is from the kit's DRC (run_drc.py, one thread) or signoff's LVS (`make layout-check`)
on build/gds/pair.gds, in the order met; the block then passed both and the rule check
(commit 056b55f and after).

35. **Cnt.d at the ends of the gate bar.** The poly bar under the fingers ended flush with
    the outer gates, so the outer gate contacts had 0.01 um of poly beside them (0.07 asked).
    Fix in layout/draw.py: the bar, its Metal1 and the Metal2 gate line run 0.12 um past the
    outer gates.
36. **Untied substrate in LVS.** signoff's extraction found the devices' bulk on a net of
    its own: the VSS label had been put on Metal4 over a Metal2 bar. Fix: each port is
    labelled on the metal that carries it.
37. **M2.d and M3.d at the resistors' heads.** The via stacks on the rppd heads used the
    head's own 0.46 x 0.30 um, under the Metal2 and Metal3 minimum area. Fix: the pads run
    0.1 um further, away from the body.
38. **V4.b1 and V4.c1 at the coupling caps' bottom plates.** The Via4 arrays used the single
    via's 0.22 um space where an array needs 0.29 (V1.b1, Vn.b1), and some cuts of a tab lay
    past the end of the Metal4 gate line below. Fix: every via array in draw.py is spaced
    0.29 um, and the tab's cuts are placed only where tab and line overlap (the gate lines
    run 2 um further, under the tabs).
39. **The band bank's fixed cap was left off LP.** signoff's LVS: "port LP lacks 1 cap_cmim
    top plate". The TopMetal1 bar from XCFIX's top plate to XCB1's met each plate only at
    its 0.04 um rim outside the MIM, which the extraction does not take as the plate. Fix
    in layout/bandbank.py: both TopMetal1 bars run 5 um into each plate they join.
40. **Pin.g on the band bank's ports.** The LP and LN pins were drawn as the whole top plate,
    a hair past the plate's TopMetal1 as the PCell draws it. Fix: a 4 x 4 um pin inside each
    plate.
41. **M3.b in the buffer.** A tail drain strap stood 0.2 um from a pair source strap where
    both land on the TAIL line (same net, but a notch under 0.21 um). Fix in
    layout/cmlbuf.py: the tail's straps start 2.3 um from the axis, clear of the pair's.
42. **The varactor's coupling caps could not be drawn as one 90 x 90 um cmim.** The kit's PCell refuses
    more than 8 pF (about 73 x 73 um). Fix: XCV1 and XCV2 are each two parallel units of
    63.64 um (`m=2`, 8100 um^2, the area of the 90 um cap; the model's edge term adds 6 fF,
    0.05%). `func` at tt, band 0, schematic: 0.99435 GHz and 541.55 mV before, 0.99432 GHz
    and 542.05 mV after. The drawn cmim of 63.64 um has its TopMetal1 from 0.32 to 63.32 um,
    inside the MIM, not 0.04 um beyond it: layout/varactor.py takes the plate from the
    PCell's shapes.
43. **A tie PCell came back empty while another worktree drew at the same time.** `make
    layout` stopped in layout/tail.py: KLayout drew no ptap1, "No such file or directory:
    '/tmp/via_stack_code_pre.py'". Cause: the kit's PCell library writes a preprocessed
    copy of its via-stack module to the temporary folder under one fixed name and deletes
    it once loaded, so two KLayout jobs from different worktrees at once race on it (the
    kit reads the folder from tempfile, so TMPDIR moves it). Fix for these runs: TMPDIR set
    to the worktree's build/tmp; the same run then drew both blocks. Then in layout/draw.py:
    each PCell job gets a temporary folder of its own (TMPDIR under build/layout/tmp).

## A first read of the blocks' extraction (outside CI)

44. **The drawn blocks lower the frequency by 3.8%.** A scratch copy of
    signoff/chunktank.toml with a layout key for pair, bandbank and cmlbuf (varactor and
    tail schematic, wire loads kept; `signoff sim ... func --corner tt --at band=0`, at
    86b2183): 0.9567 GHz and 502 mV, against 0.99435 GHz and 541 mV on the schematic. Each
    block biased at its operating point and driven differentially at 1 GHz (ngspice AC,
    tt, by hand) shows where: differential capacitance, schematic to extracted, pair 458 to
    576 fF, bank (off) 812 to 879 fF, buffer 18 to 23 fF; +190 fF on about 2.56 pF is +7.4%
    of C, -3.6% of frequency, as the run gave. About half of the pair's share is wiring
    (LP-TAIL 52 fF, LP-VSS 16 fF, LP-LN 11 fF); the rest comes with the devices: Magic writes
    one device a finger (248 in the pair) with pd and ps of 4.38 um for a 4 um finger, so
    the edge along the gate likely counts as junction sidewall. Not mended yet: the retune
    waits for the core's extraction (signoff/pending: layout). The same run took about 17
    minutes wall for func's nine runs, against under 2 on the schematic.

## The drawn core

The core (layout/core.py) places the five drawn blocks on one axis, top to bottom:
varactor, band bank, buffer, pair, tail. LP and LN are two mirrored TopMetal2 trunks, 4 um
wide at x = -37.7 and +37.7 um, from the header above the varactor (where the coil lands)
to the pair, with a TopVia2 onto each block's tank pin; the bias, control and output lines
leave in Metal4 channels between the blocks to the left and right edges; TAIL and the
pair's VB drop on Metal5 at the axis; a tie ring with Metal2 over it holds every block's
VSS. 380 x 518 um. The kit's DRC clean and signoff's LVS a match at the second drawing.

45. **Via1 over Via1 at the ring.** First DRC of the core: 30 V1.c1, 8 V1.a and 4 V1.b
    where the VSS lines land on the ring. Cause: the ring's own Via1 (every 10 um along each
    strip) and the landing stack's Via1 fell on the same spot, cut over cut. Fix: a landing
    stack starts at Metal2, the ring's Metal2 over its whole length; the ring's Via1 stay.
46. **280 fF from SP to SN in the varactor.** First whole extraction (func, tt, high band,
    the core extracted, at the first drawing): 0.8978 GHz against 0.99435 on the
    schematic, -9.7%. The extraction's capacitors by node pair showed SP-SN 280 fF, SP-VTUNE
    190 fF, SP-VSS 112 fF, and on LP 164 fF of wiring in all (VSS 68, TAIL 52, LN 14).
    Cause: the varactor's rows were A B B A over B A A B, so each lower unit's
    source/drain straps rose past a unit of the other side, and SP and SN straps ran
    0.3 um apart through both rows; a differential 280 fF counts twice in each side's C.
    Fix in layout/varactor.py: A B B A over A B B A (one device a column; the centroids
    still coincide): SP-SN 27 fF, and the run gave 0.9178 GHz.
47. **The kit counts Magic's shared diffusion twice.** Magic writes the joined
    source/drain diffusion of each varactor side on one finger (as = 171 um^2, ps =
    2160 um) and as = 0 on the other 199; the kit's sg13_lv_nmos reads as = 0 as "compute
    it" and gives each of those fingers its own single-finger areas (1.7 um^2 and 10.7 um
    a side, drain given or not). Each side's junction then had about 850 um^2 and 6400 um
    of edge where the drawn diffusion has about 360 um^2 and 3240 um (the schematic's
    formula: 381 um^2, 2162 um): several hundred fF more on SP and SN. Only the varactors
    (199 a side) and 19 dummies had as = 0 in the core. Fix: the project's own netlist
    (below, item 48) writes those fingers' as as 1e-30 m^2, which the kit takes as given,
    so each finger keeps the areas that Magic measured; such fingers are grouped apart
    (item 48). func, tt, high band: 0.9431 GHz.
    signoff's own extraction still carries the double count; the core is simulated from
    the project's netlist (the `extracted` key), which keeps all of Magic's capacitors.
48. **One device a finger: func took about 17 minutes.** Magic writes each finger as a
    device: 1066 MOS instances in the core. layout/merge.py (make extract) writes the
    core's netlist with the parallel fingers of one device as one instance of m copies:
    same gate, bulk, l, w and ng, and the same drain and source with the same junction
    areas on each; every capacitor, resistor and line stays as Magic wrote it. 40 MOS
    instances. m copies and not w summed with ng = the count: the kit's outer fringe
    (cfrw = 2e-16/ng) gives an ng-finger device one finger's fringe, so the summed form is
    another circuit (0.98916 against 0.95673 GHz on three extracted blocks; the m form
    gave Magic's own 0.956725 GHz, 502.684 mV and 2.97296 mW to six digits, func at tt,
    high band, at 5061d88; nine runs 2 min 55 s against 27 min). Fingers of unequal areas
    (a row's end fingers) stay in groups of their own: a first form took the group's mean
    area, which is not the same circuit where the kit takes ps less the finger's width,
    clipped at zero (0.99174 against 0.99029 GHz, the core at tt, high band). signoff
    accepts the netlist through the `extracted` key: its LVS matches it and its pex check
    refuses a wrong m.
49. **The extracted core sat 5% low: XCFIX from 22 to 17.2 um.** With items 46 and 47
    mended, func at tt gave 0.9431 GHz (high band, the mean-area form of item 48; about
    +0.29 pF differential against the schematic's tank). The fixed cap XCFIX (0.73 pF at
    22 um) gives it back at 17.2 um (about 0.45 pF, area scaled). func, tt, nominal, the
    extracted core (merged as item 48 says): high band 0.99029 GHz, 531.8 mV; low band
    0.81517 GHz, 528.2 mV (the schematic at 22 um: 0.99435 and 0.81063 GHz).

## CI time and the model

50. **CI did not end within 120 minutes on the extracted core.** The submission of
    04dda0f ran `.ci/run` past its 7200 s: every step had passed, signoff/core.toml too,
    when it was stopped. Cause: the extraction about doubled each transient's cost, and a
    func run (three 200 ns transients) took 214 s alone, 68 s a transient: 33 s loading the
    devices and 30 s factoring the matrix (Sparse 1.3), 20029 time points at the 10 ps
    step. Fix: KLU (`.options klu` in every configuration's [spice] options and in
    pn/chunktank.toml): the same func run gave the same figures to 7 digits (0.99029 GHz,
    531.818 mV) in 116 s, the factor 4 s a transient. ngspice 45 runs no .noise under KLU
    ("Noise simulation is not (yet) supported with 'option KLU'"), so pn's two .noise decks
    add `.options sparse`, which overrides it (the DC transfer runs under KLU agree with
    Sparse 1.3 within 2e-7).
51. **The model's phase node had no operating point.** The first model/chunktank.va held
    the phase node at zero with `analysis("static")` and integrated it otherwise: ngspice
    45 found a singular matrix at node ph, gmin and source stepping failed, and only its
    transient operating point went through. OpenVAF compiles analysis(), but ngspice's
    OSDI answers it false in the operating point, so the node had only its ddt. Fix: the
    phase node is held by 1 mS while $abstime is 0 and integrates f with no leak after;
    over 2 us at 1 GHz each rising zero crossing of the output lies within 0.2 ps of
    (k + 3/4) / f (tests/test_model.py).
52. **The preset's first two runs cost two thirds of each func, tune and model point.** The
    varactor preset runs three 200 ns transients at 10 ps steps, and only the third is
    measured; the first two only place its start (the secant through their mean offsets).
    They now take 20 ps steps. func, tt, high band, extracted (KLU): 0.990215 GHz and
    531.764 mV against 0.990291 and 531.818 at 10 ps (-0.008% and -0.01%), the third run's
    bias nodes 0.11 and 0.10 mV from VBV against 0.005 (the check allows 2 mV), 70 s of
    CPU against about 115. With the model bench (48 points at the three corners) and its
    planted fault (48 more), CI would otherwise have grown by about a third.
53. **model_agreement missed at ff, high band: 1.27%.** The first model drew Steffen's
    cubic through 1/f^2 at the five points (the least largest error on the 21-point
    curves at tt, 1.11% at 0.75 V). The model bench at every corner (`signoff sim
    signoff/chunktank.toml model -j 2`, at a10aefe, extracted core): tt 0.70 / 0.34%, ss
    0.29 / 0.08%, ff 1.27 / 0.72% (high / low band), the ff miss at 0.475 V (transistors
    1.01870 GHz, model 1.00578). Cause: at ff the curve's steep part lies lower (its middle
    near 0.50 V, against 0.64 at tt) and bends within less than the points' 0.25 V spacing,
    which no cubic through five points follows. Fix: the same cubic against a warped Vtune,
    u = tanh((V - V0) / 0.2 V), V0 the middle of the steep part as the five points show it,
    chosen on 21-point curves at tt and ff (model/README.md: largest 0.94% on the grids,
    against 1.35% for the first form at ff).
54. **The band-switch run (make bandswitch) showed three things the architecture did not
    say.** (Outside CI; tt, ss, ff, high band, BAND up at 0.2 us and down at 1.2 us, 3.2 us
    in all.) The frequency read 150 to 200 ns after a running start still drifts: -0.10 to
    -0.14% a microsecond at tt (0.99029 to 0.98627 GHz over 4.2 us, the varactor's bias
    nodes -4 to -7 mV, the tail gate -1.6 mV), -0.06 at ff, -0.01 at ss; where it settles
    after about 20 us has not been simulated (the design review's round 2 asks for one
    func run of 10 us or more; not yet run). VBMID sags about 205 mV in the low band (the
    bank's 50 kohm from VBMID to BP and BN, which the switch holds at 0 V) and takes about
    1 us to come back after BAND falls, which sets the settling after that edge (0.13 to
    0.75 us to within 0.1% of the frequency). And the tail gate moves 8 mV down when BAND
    rises and 8 mV back up when it falls: a band change also gives charge back to the
    filter, not only takes it. No fix yet: each stands in the datasheet as measured.
55. **The model's planted fault stopped the tank at ss.** band_switch_on_vtune (the core's
    BAND pin on VTUNE) made model_agreement fail at tt and ff (10.1 and 7.6%, CI at
    e98e2ff), but at ss the bank's switch is half on at the fit point 0.6 V and the tank
    stops (117 mV at the divider input): the model bench has no fit there and exits with
    an error, which signoff's fault check counts as no catch. A second slip tried on the
    top level, the core's VBV pin on VBMID, moved nothing (0.990123 against 0.990215 GHz at
    tt, high band; the core's VBV does not set the varactor's bias), and was dropped. Not
    mended: the fault stands in signoff/pending.
56. **A shared reader broke stress's post script.** Folding stress's and the band-switch
    post's device readers into one function (benches/post.py dut_mos) returned only the
    devices, while stress also used the netlist and its parameters: CI at e98e2ff printed
    no stress figure (NameError). No test ran stress's post on a run's files. The mend
    (e190cac) was checked by `signoff sim signoff/chunktank.toml stress` on a clean clone:
    gate 1.389 V, drain 1.740 V at ff, low band, Vtune 0.1 V. tests/test_benches.py now
    runs the post on a one-device run simulated in the test (1.7 V drain, 1.2 V gate), and
    fails on the e98e2ff post with the same NameError.
57. **Three more slips for the model's fault: none both alive and caught.** Each on a copy
    of 4236d6a with the extracted core, `signoff sim signoff/chunktank.toml model` at one
    corner and band; for the two inside the core the extracted netlist and the schematic
    were edited alike (signoff refuses an extraction whose ports differ from the
    schematic), so a landed fault of that kind would also redraw the core (a fault's
    build, `make extract`).
    - The core's VBMID pin on VTUNE at the top level (the bank's off-state level follows
      Vtune in the high band): err_pct 0.27% at ss and 0.99% at ff, high band, against 0.19
      and 0.91% for the product (CI at e98e2ff); every point live (352 to 596 mV). The
      bank's off-state junctions move the frequency by about 0.2% at the ends, smoothly,
      and the five points follow it.
    - The tail's BAND pin on VTUNE inside the core (the low band's extra 1.1 mA then
      follows Vtune): 0.33% at ss and 0.42% at ff, low band; at ff, high band, the point
      at 0.6 V has its tail gate still moving 0.22 mV across the window (the check allows
      0.2), so no frequency and an error.
    - The bank's pull-downs on VTUNE inside the bank: 0.27% at ss, high band; at tt and ff
      the pull-downs hold BP and BN at 0 V above the threshold, the off switch conducts
      on the swing's negative peaks, and the swing falls to 226 mV at tt, 1.1 V and
      137 mV at ff: dead or unsettled points, errors.
    Why no slip at the top level serves: Vtune reaches only the varactor's gates. Given to
    another pin of the core it either stops the tank over part of the range (BAND: the
    bank's switch half on at ss; VB, VBT, VBBUF, ENT: the pair, the tail or the buffer off
    at low Vtune), moves a level that the benches' preset holds (VBV: the varactor's bias
    nodes start at the bias block's VBV), or bends the curve smoothly (VBMID). A step that
    five points miss needs a threshold device that switches a small capacitance: about
    0.3 pF a side gives a 3% step, and half on it adds at most w C / 2 = 0.94 mS a side,
    about 30% of the coil's 3.2 mS at 1 GHz, within the start-up gain of 2 x; the circuit
    has no such device that one slip could give to Vtune. Not mended: the fault stays in
    signoff/pending.
58. **The tail filter's pole: the sheet left out Z, and the review's figure left in all of
    the tail's Cgs.** The sizing sheet printed 1 / (2 pi R C) with C = XCF + the tail's
    Cgg (226 kHz at tt, high band), but the filter resistor's noise sees R + Z, Z being
    the IREF diode's node it is fed from (design review R18), and the design review's
    1 / (2 pi (R + Z) C) = 195 kHz kept the tail's whole Cgg in C. An AC current into the
    tail gate of the extracted core at the running bias (`make filter`, benches/filter.sp,
    at 753211d) gives R + Z = 14.34 kohm at tt (Z about 1.9 kohm beside R's 12.4) and a
    pole of 221 kHz in the high band and 217 in the low (ss 188 and 185, ff 261 and 254):
    C is about 50 pF, not 57, since each tail device's source sits on its degeneration
    (84 ohm and its switch) and follows the gate, so its Cgs is seen over
    1 + (gm + gmb) Rs, about 2.9. The sheet now prints Z (1.86 kohm at tt from the
    tables: 1 / gm of the diode plus its source network raised by the body effect) and
    the pole with Z and that C' (212 and 223 kHz at tt, 188 and 190 at ss, 244 and 262 at
    ff, within 4 to 7% of the AC run), gated 170 to 230 kHz at tt (design review R27),
    with 1 / (2 pi R C) printed beside it. For the tuning path's budget: a quarter of R
    (3.1 kohm) with Z kept needs C' of about 160 pF for 200 kHz.

## The tuning path's margin

59. **pn_1m toward -118 dBc/Hz at ff, high band: three attempts.** The aim is 3 dB inside
    the limit at every corner (architecture: Third revision). Before: -115.75 dBc/Hz at ff,
    high band, Vtune 0.6 V (CI at e98e2ff, extracted), the tail filter's rppd 40%, the
    varactor's bias 20%, the IREF leg 7%, the coil, pair and degeneration 32%. Each attempt
    below is one `make pn CORNER=ff BAND=0` on the extracted core at the commit named
    (estimate, 24 phases, as the estimate stands), with its hand estimate beside it.
    - Attempt 1 (4cb56f7): the filter's R a quarter (1 x 12 um rppd, 3.1 kohm at tt,
      2.87 kohm at ff) and XCF 143 pF (20 units of 69 x 69 um), so that the pole with Z
      stays near 200 kHz (sizing sheet: 211 and 214 kHz at tt, 243 and 249 at ff). Above
      the pole the resistor's noise on the gate is 4kT R / (w (R + Z) C')^2: at ff, R + Z
      4.74 kohm, C' 138 pF, w (R + Z) C' = 4.1, S_v = (1.78 nV)^2/Hz; with the tail gate's
      transfer with the tank running, 400 MHz/V (design review R22), L = K^2 S_v /
      (2 df^2) = -126.0 dBc/Hz by hand, -126.12 in the estimate (the old R: -120.0 by
      hand, -119.73 estimated). The budget's sum: -117.3. Estimate: -117.48 dBc/Hz.
    - Attempt 2 (5838550, on attempt 1): the varactor's bias 2.0 Mohm a side (49 rppd
      segments of 0.5 x 80 um), to halve its share (the budget's -118.0). Estimate:
      -117.65 dBc/Hz. Its share went from 16.0% to 13.4%: about 1 dB on the term, not 3.
      Cause: the bias rppd is a line with its own capacitance (the kit's model: 90 aF/um^2
      and 25 aF/um, 7.6 fF a segment, about 0.19 pF a Mohm), so at 1 MHz w R C_line is 1.2
      at 1 Mohm and 4.8 at 2 Mohm. The noise it puts on the varactor's node above the
      node's pole goes as the real part of the line's input admittance, (1 / R) Re(g coth g)
      with g = sqrt(j w R C_line), which is 1.03 / R and 1.42 / R: -1.6 dB for doubling R by
      hand, -0.9 dB in the estimate. A lumped R would have given 3 dB; a longer line gives
      less and less. The specification names rppd for this bias, so a higher-resistance
      poly is not an option.
    - Attempt 3 (2617de5, on attempt 2): the pole moved to the window's foot, XCF 172 pF
      (24 units; 177 and 180 kHz at tt, 205 and 209 at ff with Z), so that both the
      filter resistor's noise and the IREF leg's, which passes the filter as it is, fall
      as the pole squared above it: (205 / 243)^2 = -1.48 dB by hand; the estimate moved
      the filter's term from -126.12 to -127.52 and the IREF leg's degeneration from
      -129.82 to -131.26 dBc/Hz. Estimate: -118.02 dBc/Hz. The shares at 1 MHz: coil
      29% (two resistors), tail degeneration 12.7%, pair 14.2%, the tail devices 6.4%,
      the filter's rppd 11.2%, the IREF leg about 8%, the varactor's bias 14.0%. The same
      pole with attempt 1's 1.02 Mohm bias (2617de5's tail on 4cb56f7, a branch that did
      not land): -117.80 dBc/Hz, so attempt 2's bias gives 0.22 dB here.
    In CI at 0aee0f7 (the design of attempt 3, extracted, estimate) pn_1m is -118.02
    (ff, high band), -122.18 (ff, low), -123.67 (tt, high), -126.37 (tt, low), -124.91
    (ss, high) and -129.28 dBc/Hz (ss, low): every corner and band at -118 or better, the
    tt figures 0.7 and 1.2 dB better than before. The filter's term by hand, K^2 S_v /
    (2 df^2) with the estimate's K of the tail gate and S_v of R through R + Z and C' from
    make filter (4.95 kohm and 182 and 181 kHz at tt, 4.68 kohm and 213 kHz at ff): tt,
    high band, K 88.8 MHz/V, -141.9 by hand, -141.22 estimated; tt, low band, K 109.4
    MHz/V, -140.0 by hand, -140.87 estimated; ff, high band, K 390.8 MHz/V, -127.3 by
    hand, -127.52 estimated. At tt, high band the varactor's bias (98 segments) is now the
    largest share, 35%, and the filter 1.8%.
    The transfer check with the tank running (pn/README.md, at 24730d6, ff, high band)
    puts the tail gate's and the filter's chain's terms 0.7 to 1.1 dB above the
    estimate's; with those terms (the filter's rppd and the IREF leg, 19% at attempt 3)
    1 dB higher, attempt 3 would read about -117.8 dBc/Hz. So -118 is reached by the
    estimate as it stands and missed by about 0.2 dB once the estimate's known low
    reading is taken out: the row's best figure is -118.02 as estimated, about -117.8
    corrected.
    Cost: the core's area grows from 380 x 518 um to 380 x 771 um (the filter's MIM from
    29,930 to 114,264 um^2; the bias lines from 25 to 49 segments a side). Attempt 3 is
    the design; the other corners and every other row are judged in the whole CI run
    (README, datasheet).
    What is left at ff, high band is mostly the tank's own ISF: the coil's resistors,
    the pair, the tail's devices and its degeneration are 62% of it. At this point the tank node's h
    reads 5.03e11 rad/C against 2.42e11 in the LC form 1 / (sqrt 2 C_se A_diff) (C_se
    5.80 pF, A_diff 0.503 V): +6.4 dB, where tt, high band reads +1.1 dB, ss, high band
    +1.8 dB and ff, low band +5.2 dB (the CI run at 24730d6). So at ff the coil's term is
    6.3 dB above kT / (Rp C^2 A^2 (2 pi df)^2) with the coil's own Rp (-132.7 dBc/Hz a
    resistor by hand, -126.4 estimated), and the excess is in h itself. The likely
    cause, not yet shown by a run: a charge that moves the amplitude also moves the
    frequency (the varactor's and the pair's mean capacitance against the swing) until
    the amplitude recovers. If so, that AM-to-FM conversion at ff is the next lever, the
    one the architecture's third revision named as still to be found; nothing is built
    for it.
60. **The settled state (design review R16): the step check, and long runs that did not
    finish.** `make steps` at 2ed0850 (the design of note 59, extracted): func's window at
    tt, high band reads 0.987113, 0.990177, 0.991321 and 0.991491 GHz at maximum steps of
    20, 10, 5 and 2.5 ps, so func's 10 ps reads 0.132% low against 2.5 ps; at ff, high
    band 0.934590, 0.938062, 0.939051 and 0.939201 GHz, 0.120% low. The same figures as
    before the tuning path's change within 0.005% (0.987162 to 0.991532 at 9a7ba5f): the
    time-step error belongs to the tank, not to the slow networks. `make settle`'s 30 us
    runs did not finish in this work, for three reasons, each mended or listed:
    - Memory: at 9a7ba5f a run held about 9 GB at 25 CPU-minutes and the machine's memory
      stopped one (tt, low band); the others were stopped to free it. Keeping the output at
      5 ps points (option interp) did not cure it: a run of 2ed0850's deck (tt, low
      band) held 6.8 GB at 26 CPU-minutes and was stopped by the machine's memory at
      10.8 GB, short of its end. The output vectors (nine, at 5 ps) are about 0.4 GB, so
      the growth is elsewhere in ngspice; not found. A 30 us run does not fit this
      machine (23 GB) beside anything else; the long run wants splitting into runs that
      each start from the last one's state, or the growth found.
    - Two of 2ed0850's runs at ff were stopped as they started, and one at tt while
      running, by a process pattern meant for the earlier runs of the same bench in
      another checkout: the pattern left out the checkout's folder.
    - make bandswitch's runs were stopped at signoff's default of 30 minutes wall while
      CI ran beside them; its configuration now allows 60.
    So R16 stays open: the benches read func at 10 ps (0.12 to 0.13% low against a
    converged step), and how far the settled state lies from func's window is measured
    only at 9a7ba5f's earlier run (0.98716 GHz at 150 to 200 ns, 0.98357 GHz at 28 us,
    tt, high band), not on this design.
61. **CI printed 0.0 CPU-minutes.** .ci/run read bash's times builtin inside $( ), which
    runs it in a subshell that has waited for no children, so CI at 24730d6 printed
    "7811 s wall, 0.0 CPU-minutes". Mended: times writes to a file from the script's own
    shell, and a CPU time of zero fails CI. The run of 0aee0f7 predates the mend; its CPU
    time was read from /proc (the CI shell's waited-for children) while it ran.
62. **The long run's memory: ngspice's reset drops the save list.** The settle deck gives
    `save` for eight vectors, then includes the preset, whose runs each begin with
    `reset`, and a last `reset` comes before the 30 us run. A three-line deck with
    `display` after each run shows the cause: after `reset` the save list is gone and the
    run saves every node. On the extracted core that is about 5.7 kB a time step, about
    285 MB a minute (a 3 us copy of the settle deck at tt, high band, 1.6 GB after 8
    minutes), which is what stopped every 30 us run so far (above, "The settled state"). Fix: the deck gives
    its save list again after the last `reset`; at deb9f7b the four runs of `make settle`
    at once held 345 to 350 MB each, flat, 13 minutes in, and under 400 MB at 40
    CPU-minutes. None ended in this work: a run alone needs about 143 CPU-minutes (a 3 us
    copy gave 2.1 us in 10 minutes), and beside CI and the transfer check the runs got
    under half a core; the two low-band runs were stopped to give the cores back, and the
    two high-band runs reached signoff's 150-minute wall limit at about 40 CPU-minutes.
    benches/settle.toml now allows 300 minutes; `make settle` wants a machine of its own. Option interp, tried before,
    was not the cause and is gone. The CI benches that run on after the preset (push,
    bandswitch, func) also save every node after their `reset`; their runs are 1.25 us
    at most, so their memory stays bounded, but they write more than they read: a cost
    that CI's time can take back.
63. **The tuning ports held to the running tank (design review R22, R25, R26).** `make
    transfer` on the design of the tuning path's third attempt (extracted), its runs
    started at deb9f7b, at ff, high band and tt, low band. Against the estimate as it
    stood, the tail gate read 0.6 to 0.9 dB above it at ff, high band and 1.3 to 2.9 dB
    at tt, low band, the filter's chain up to 1.75 and 7.15 dB. Two faults of the
    estimate's K, each found on these runs and mended in pn/estimate.py:
    - Drift read as a step. Each K came from one perturbed run against run0, and the
      frequency drifts in the window by about as much from run to run as a small step
      moves it. At tt, low band the tail gate's K read 94, 127 and 108 MHz/V at steps of
      1.5, 3 and 10 mV: a difference of large terms (the run's own df/dV, 340 to 368
      MHz/V, less the varactor's bias nodes' DC coupling through VBV, about 230), so a 4%
      scatter became 30%. Fix: a pair of runs a node, +I and -I, half the difference, as
      the transfer check does: 125.5 and 125.8 MHz/V at 3 and 10 mV. Six more settled
      runs an estimate.
    - VBV's K. Its run shifted the varactor's bias nodes by their DC coupling to VBV,
      0.94 V a volt, so VBV's K was the small difference of two large terms: 9.5 to 12.7
      MHz/V at ff, high band, where the running tank shows well under 1. Fix: VBV's pair
      holds them where the preset put them and takes out what they drift by (about 0.17
      mV over the window, measured over each run's own whole cycles): -1.2 MHz/V at ff,
      -0.3 at tt, low band. A known-answer case (tests/cases/pn_held) holds a tank tuned
      only through a preset node: K of its reference reads 0.00 of 197 MHz/V.
    With both (feab907, `pn/transfer.py --measured` on the same pairs; pn/README.md has
    the table): at 0.3 and 1 MHz every port but VBV within 0.5 dB at both points; at 4
    and 8 MHz the filter's chain 1.3 to 1.8 dB above the estimate (the current drawn from
    VBT moves the PMOS-mirrored group, VB, VBBUF and VBMID, which the estimate does not
    all hold as slow nodes; adding them fixed 4 MHz and broke 8 MHz, so it is not
    taken), the tail gate 1.46 dB at 8 MHz at tt, low band; VBV 1 to 2.6 dB off at 0.3
    and 1 MHz and far off at 4 and 8 MHz, where the tank moves under 1 kHz a uA and the
    reading has no 1 dB to give. So R22 stands met at pn_1m's offset and open above 4
    MHz, where by hand those terms are about 1% of L.
    pn_1m with the mended estimate (CI at 48c9863, extracted): tt -123.71 / -126.23, ss
    -124.92 / -129.26, ff -117.95 / -122.12 dBc/Hz (high / low band), against -123.67 /
    -126.37, -124.91 / -129.28 and -118.02 / -122.18 before. The tail gate's term at tt,
    low band rose with its K (108 to 126 MHz/V, +1.4 dB on that term, 0.14 dB on the
    total); at ff, high band the figure moved 0.07 dB. So -118 at ff, high band, which the
    third attempt reached by 0.02 dB as the estimate then read, is missed by 0.05 dB as it
    reads now: after three recorded attempts (above) the best figure is -117.95 dBc/Hz,
    2.95 dB inside the limit of -115.
64. **The slow node is the varactor's bias (design review R16).** A copy of `make settle`'s
    deck for tt, high band (the deck as signoff assembled it at deb9f7b, the extracted
    core, Vtune 0.6 V), its run cut to 10 us and run by hand beside CI, windows of 200
    cycles from each start:

    | from | f (GHz) | VBV (mV) | SP - VBV (uV) | SN - VBV (uV) | tail gate (mV) |
    |---|---|---|---|---|---|
    | 150 ns | 0.987090 | 282.992 | -14 | -33 | 418.818 |
    | 1 us | 0.986909 | 282.993 | -234 | -283 | 418.570 |
    | 2 us | 0.986719 | 282.979 | -491 | -524 | 418.442 |
    | 4 us | 0.986349 | 282.914 | -915 | -954 | 418.385 |
    | 6 us | 0.985989 | 282.824 | -1313 | -1354 | 418.379 |
    | 8 us | 0.985639 | 282.719 | -1679 | -1736 | 418.379 |
    | 9.7 us | 0.985396 | 282.625 | -1917 | -1984 | 418.379 |

    The tail gate settles within 3 us (its filter) and VBV moves 0.37 mV; the varactor's
    bias nodes leave VBV at 0.26 mV/us at first and 0.15 mV/us by 9 us, and the
    frequency follows them: -1.69 MHz to 9.7 us, against -1.79 MHz by hand from the
    estimate's K at this point (CI at 48c9863: SP 378 and SN 380 MHz/V, each node down
    about 2.3 mV with VBV's 0.37; the tail gate 114 MHz/V, down 0.44 mV). So the slow node is the varactor's bias, and the
    cause is the preset's criterion: it starts SP and SN where their bias resistors carry
    no current on average, but while the tank runs the nodes carry a net current of a
    few nA (0.2 mV/us on about 20 pF), whose source (the varactor's gate current, about
    12 nA from VTUNE, or the swing's rectification) is not yet told apart, so their
    running level lies some millivolts below VBV and they take tens of microseconds (2
    Mohm) to reach it. A line through the drift rate against the offset (0.26 mV/us near
    0, 0.14 mV/us at -1.9 mV) puts that level about 4 mV under VBV, reached with a time
    constant of about 15 us: by that extrapolation, not a run, the settled frequency lies
    about 1.5 MHz under 9.7 us's and about 3 MHz (0.3%) under func's window. (9a7ba5f's
    28 us run, on the design before the tuning path's change, fell 0.36% and was still
    falling.) The mend is the preset's: hold each node's mean rate of change to zero over
    the window (no net current into it), not its resistor's current; it moves every
    bench's frequency by about 0.3%, so it comes with a whole run of the
    coverage, model and pushing rows. Not built in this work. (Withdrawn: this run was at
    the benches' tolerance, whose Newton error drives these nodes; see "The settled state
    is the solver's".)
65. **The settled state is the solver's (design review R16).** Hand-run copies of func's
    deck at tt, high band (the extracted core at ccb4642, Vtune 0.6 V), each 400 ns from one
    start near the benches' preset state, the mean of the varactor's bias nodes over groups
    of 10 whole cycles and a line through them:

    | reltol | max step | (SP + SN) / 2 (mV/us) | f over the run (GHz) |
    |---|---|---|---|
    | 1e-4 | 20 ps | -0.32 | 0.987106 |
    | 1e-4 | 10 ps | -1.63 | 0.990097 |
    | 1e-4 | 5 ps | -0.77 | 0.991293 |
    | 1e-4 | 2.5 ps | -1.55 | 0.991418 |
    | 1e-5 | 10 ps | -0.13 | 0.990750 |
    | 1e-5 | 5 ps | -0.26 | 0.991388 |
    | 1e-6 | 10 ps | -0.04 | 0.991519 |
    | 1e-6 | 5 ps | -0.05 | 0.991533 |

    At the benches' tolerance the drift does not converge with the step and is 14 to 40
    times what it is at 1e-6. Cause: Newton's iteration stops once each node moves by less
    than reltol times its voltage, 28 uV at SP's 0.28 V at 1e-4, and each step can leave
    the node's charge off by about C times that (19 pF, 0.5 fC): tens of nA at 10 ps steps,
    on a node whose only DC path is 2 Mohm while the coupling capacitor carries milliamperes
    of the swing. So every long run at 1e-4 measures the solver: `make settle`'s 30 us runs
    (ccb4642, 20 ps; the two at ff ended, the two at tt were stopped when this was found)
    fell 1.18% at ff, high band (0.934517 to 0.923446 GHz, SP 11 mV under VBV at 28 us) and
    2.13% in the low band (0.797817 to 0.780793, 31 mV under), still falling. The 10 us run of
    "The slow node is the varactor's bias" was the same kind: its cause (the preset's
    criterion) and its 0.3% are withdrawn. The step check ("The settled state ... the step
    check") also reads mostly the tolerance: at 1e-6, 10 and 5 ps agree within 0.002%,
    and within 0.005% of the step check's 2.5 ps at 1e-4.

    What the circuit does, found at 1e-6: `make settled` (benches/settled.sp, which sets
    reltol 1e-6 itself; run at ccb4642 with this work's deck, extracted core): the benches'
    preset and window, then three placing runs of 300 ns from starts of SP and SN (together)
    and VBV, whose drift rates are linear in the start, so that their Jacobian gives the
    start where both vanish; confirming runs of 1 us from it until what their own drift
    implies is under 0.02%. The benches' reading is CI's at 48bff5a (the model bench's
    point at 0.6 V, func's deck, 1e-4):

    | corner | band | benches (GHz) | window at 1e-6 | settled at 1e-6 | tolerance | settling | both |
    |---|---|---|---|---|---|---|---|
    | tt | 0 | 0.990171 | 0.991411 | 0.988316 | +0.125% | -0.312% | -0.187% |
    | tt | 1 | 0.814995 | 0.815654 | 0.813802 | +0.081% | -0.227% | -0.146% |
    | ff | 0 | 0.938060 | 0.938835 | 0.942887 | +0.083% | +0.432% | +0.515% |
    | ff | 1 | 0.799974 | 0.800282 | 0.803970 | +0.039% | +0.461% | +0.500% |

    Each confirming run drifted under 0.01%/us (ff, high band took two; the others one).
    Settled, the bias nodes sit 5.5 mV (ff, high band) and 7.8 mV (ff, low band) above VBV
    and 2.1 to 2.3 mV below it at tt; VBV ends about 2 mV under its preset level at tt
    (281.0 against 283.0 mV) and within 0.9 mV of it at ff. Hand check at ff,
    high band: from the preset state the nodes rise at 0.50 mV/us, 9.5 nA on 19 pF, and
    VTUNE gives the varactor's gates 16 to 20 nA (the settle runs' log), 8 to 10 nA a side:
    the gate current, at 85 C, is what lifts them. The settled offset, 5.5 mV on 2 Mohm, is
    about 3 nA: the rest leaves the node another way (the source/drain junctions under the
    swing, or gate to bulk), not told apart. At tt the gates take 12 nA and the nodes fall
    from the preset (-0.13 mV/us in the low band): there the other current wins.
    So the benches read 0.15 to 0.19% high at tt and 0.50 to 0.52% low at ff. The coverage
    rows hold by 3% or more, so no row turns on it; the datasheet gives both errors with
    these runs. The benches are not moved to 1e-6: a func run's preset and 600 ns cost 430
    s there against 148 s at 1e-4 (ff, high band), nearly three times CI's simulation time.
    A preset that starts the nodes at their settled level (the gate current's share) and a
    tighter tolerance for the frequency benches alone are the mend, not built.
    The rows that compare two readings of one bench, against the settled state: `make
    settled-rows` at ff, high band (the worst model_agreement point; the same deck and
    commit), the model's eight Vtune points and a supply of 1.26 V, read by
    benches/settled.py. The window at 1e-6 lies -0.64 to +0.21% from the settled state
    across Vtune (+0.03% at 0.1 V, +0.21% at 0.475 V, -0.43% at 0.6 V, -0.64% at 1.1 V):
    the settling error is largest where the varactor is steep and at high Vtune, where the
    gate current is largest. model_agreement: 0.942% from the windows at 1e-6 (CI reads
    0.912% at 1e-4), 0.737% for that model against the settled check points, 0.663% for a
    model through the settled points against them: met each way, limit 1%. Static pushing:
    21.72 MHz/V from the windows, 20.20 from the settled states, limit 40. Every
    confirming run ended under 0.02% but the one at 0.35 V (-0.069% left after two runs).
    Also found: the preset passed its first run's four figures through `compose ... values`
    unbracketed, where a negative figure is read as a subtraction; bracketed now (every
    preset of CI at 48bff5a had positive offsets there, so no figure moved).

## The tuning ports above 4 MHz

66. **The swing's charge on VTUNE, and VBV without a K (design review R22, R25, R26).**
    `make transfer` left the estimate's tuning-port term 1.3 to 1.8 dB under the running
    tank at 4 and 8 MHz on the filter's chain (both points), 1.46 dB at 8 MHz on the tail
    gate (tt, low band), and VBV 10 to 30 dB over it there. The same pairs, run again at
    a6c7306 with `pn/transfer.py --port ... --fm 1 --fm 4 --fm 8` (tail gate, chain, VBV at
    ff, high band and tt, low band, extracted core), read the table's figures to 0.01 dB.
    - Where the network is right. Copies of the chain's sine pairs at 4 and 8 MHz (both
      points) and of the tail gate's at 8 MHz (tt, low band) with every bias node saved
      (diagnostic decks beside the benches): the tail gate, VBT, VB, the pair's and the
      buffer's gates, VBBUF, VBMID and VBV move at fm as the .ac at the DC operating point
      says, within 0.05 dB and 0.3 degrees (0.25 dB at the tail gate at ff); the
      varactor's bias nodes move 1.5 to 10.7 dB more, their phase turned by 40 to 160
      degrees, and VTUNE 11 to 26 dB more. What the DC network lacks is at the varactor.
    - Cause: VTUNE relaxes. The swing moves charge onto the varactor's gates at once, and
      VTUNE's node (the bench's 1 kohm with its 10 pF and the gates, about 16 ns) gives it
      back within tens of ns: the perturbed runs, 400 ns long, read VTUNE relaxed, so each
      K leaves that charge out, while at 4 and 8 MHz VTUNE carries it. Shown by runs: the
      tail gate stepped 3 mV by a source (VB held at its operating point, tt, low band)
      moves the frequency 136 MHz/V 10 ns after the step, 112 by 50 ns, while the swing
      takes its new level at once (3.45 V a volt); and the chain's pair at 4 MHz (ff, high
      band) with VTUNE held at its operating point by a source reads 0.84 dB less, its
      ratio to the estimate +0.57 dB instead of +1.36. Hand figure for the charge: a
      swing of peak a on a capacitance C(v) raises its mean charge by C' a^2 / 4; with the
      varactor's step (about 6 pF over 0.3 V a device, 20 pF/V) and a channel swing of
      about 0.375 of the tank's differential peak a side, the pair's gates take about 1.5
      pC a volt of differential swing where the step is steepest, less off it. The runs
      read 0.92 (tt, low band) and 0.45 pC (ff, high band) a volt of swing (3.37 and 2.12
      pC a volt of the tail gate over its 3.67 and 4.74 V of swing a volt): the same
      order.
    - Mend (pn/estimate.py, `relax` in pn/chunktank.toml): VTUNE's perturbed runs run from
      t = 0 and read the charge that came through its DC path, -integral of (v - v(0)) /
      R_dc; Q_m, the charge a volt at each slow node, solves as K does; the network draws
      d/dt sum_m Q_m v(m) out of VTUNE (a VCVS chain across a noiseless 1 F capacitor, read
      by a CCCS), nothing at DC and the whole charge above VTUNE's corner. Known answers:
      tests/cases/pn_relax.toml (L within 0.03 dB of its closed form; without `relax` 2.7
      and 18 dB under it at 1 and 10 MHz) and tests/cases/transfer/relax.toml (measured
      and predicted within 0.08 dB at 1 and 4 MHz).
    - VBV had a K of its own (-0.35 MHz/V at tt, low band, -1.16 at ff, high band), what
      was left of its held pair's drift correction, though its only path to the tank is
      the varactor's 2 Mohm bias lines: at 4 and 8 MHz that K alone was the prediction. It
      is no slow node now (the preset's reference need not be one); the network carries it
      to the bias nodes with the lines' own poles. Its pair (two settled runs) goes.
    - VBV's reading at 4 and 8 MHz: at 2 mV on VBV the tank moves 0.02 to 0.9 kHz a uA,
      under what a pair resolves (a few hundred Hz). Its node is linear (MIM, rppd, a PMOS
      drain behind 400 kohm) and the bias nodes move under 0.1 mV at 200 mV on VBV, so the
      check drives it harder there (40 mV at 4 MHz, 200 mV at 8 MHz). Hand-run pairs: at
      4 MHz and 14, 34, 40 and 100 mV, 368, 370, 393 and 305 Hz/uA (tt, low band) and
      694, 748, 817 and 875 (ff, high band), against 387 and 889 predicted; at 8 MHz and
      14, 40, 66 and 200 mV, 26, 22, 18 and 24 Hz/uA (tt) and 62, 52, 66 and 66 (ff),
      against 26 and 69. So the reading scatters by 1 to 2 dB there even at 100 mV: a
      floor of the method, which no amplitude tried here removes.
    - Tried, not taken (the same pairs, predicted by hand-run copies of the network):
      VBBUF and VBMID as slow nodes (the chain at ff, 4 MHz +1.13 dB with VTUNE's
      charge); the pair's and the buffer's gates in place of VB (+1.14 to +1.39, the
      gates' K 0.3 to 3.6 MHz/V and unlike a side); VBT as a slow node (K -9.7 MHz/V at tt
      and -65 at ff: collinear with the tail gate through the filter's resistor, -3.0 and
      -8.7 dB at 8 MHz; the earlier trial's fault); the tail node as a slow node (K -1711
      MHz/V against VB's +1492, a difference of large terms); the pair's source current
      through a probe as the variable in place of the tail gate (the chain at ff +0.81
      and +1.03 dB at 4 and 8 MHz, at tt +1.07 at 4 MHz: the miss moves, it does not go).
    - What is left: the chain at ff, high band, 4 MHz. With VTUNE held, holding VB too
      brings it to -0.32 dB, holding VBBUF instead leaves +0.75: the rest runs through VB.
      A 30 mV step of VB by a source (VTUNE held, ff, high band) moves the frequency 12.6
      MHz/V 10 ns after the step and 4.7 MHz/V from 100 ns on, while the pair's gates
      follow VB with about 20 ns: the frequency follows the gates' motion, which pushes a
      displacement current through the pair's gate capacitance into the tail node as a
      change of the tail current would (by hand: the gates' 30 mV over their 20 ns on
      about 1.2 pF of the pair's gates is 1.8 uA at first, and the pair's current moves
      the frequency 59 kHz a uA at ff, the probe's K above: 3.5 MHz/V, the order of the
      step's 7.9 MHz/V over its settled 4.7). The estimate's slow nodes act by their
      voltage; a term in a node's rate of change is not built.
    - `make -j 2 transfer` at aae48ff (pn/README.md has the table), with VBV's 0.3 MHz
      point again at 20 mV at d1244b8: every port within 1 dB at every fm at both points
      but the chain at ff, high band, 4 MHz, +1.31 dB (-11 degrees); at 1 MHz every port
      within 0.75 dB; the tail gate within 0.46 dB everywhere (was 1.46 at 8 MHz, tt, low
      band); VBV within 1 dB (was 10 to 30 dB off at 4 and 8 MHz). By hand that term is
      about 1% of L at 4 MHz, so 1.3 dB on it is about 0.01 dB on L.
    - pn_1m, CI at aae48ff (extracted, estimate): tt -123.71 / -126.22, ss -124.93 /
      -129.26, ff -117.95 / -122.12 dBc/Hz (high / low band): within 0.01 dB of the run
      before. At 1 MHz VTUNE's charge moves little (the tail gate's transfer 0.05 dB), and
      VBV's K was under 0.1% of the figure. The estimate takes 26 runs in the high band and
      32 in the low (two fewer: VBV's pair); its perturbed runs save from t = 0.
    So the transfer check holds the estimate within 1 dB at every point but one, which
    stays open (pn/README.md, "Limits"); it is a check of the estimate, not a row.

