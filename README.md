# chunktank

chunktank is a two-band 1 GHz LC voltage-controlled oscillator at transistor level on
IHP SG13G2 (sg13_lv devices, 1.2 V supply, 1.08 to 1.32 V, -20 to 85 C). It clocks the
pixel-data serializer and column counters of an image sensor: BAND = 0 selects about
1.0 GHz (full-resolution readout), BAND = 1 about 0.8 GHz (binned readout). The aim is
-115 dBc/Hz or better at 1 MHz offset. The design's technique is tail-noise filtering:
an rppd and cap_cmim low-pass near 180 kHz on the tail's gate, and a cap_cmim on its drain
that shunts the pair's noise near twice the oscillation frequency.

```
            VDD ──┬─────────────── CT ┐
                  │        coil 2 x 5 nH, 3.14 ohm each (Q 10 at 1 GHz), lumped, not drawn
               LP ┼──────────────┬────┴────┬──────────────┐ LN
                  │  varactor    │ bandbank │   pair (x-coupled through cap_cmim,
       VTUNE ─────┤  (gates at   │  2 MIM + │    gates at VB via rppd)
                  │  VTUNE, S/D  │  NMOS sw │        │ TAIL ── Cd (2f0 shunt)
                  │  via MIM)    │  BAND    │   tail NMOS ── gate: rppd + cap_cmim, 180 kHz ── VBT
                  │              │          │   (+ low-band tail; each with a standby switch
                  │              │          │    below its degeneration, gated by ENT, BAND)
                  └──── cmlbuf (AC-coupled) ── OUTP/OUTN ── divide-by-two input (bench load)
  IREF ─ bias (cascoded mirror; VB VBV VBT VBBUF VBMID ENT; EN switches the legs)
```

Pins: `chunktank VDD VSS IREF EN BAND VTUNE OUTP OUTN` (spice/chunktank.spice). IREF is
100 uA sunk by the IP; EN = 1 runs; EN = 0 is standby (see below).

## Results

The core is drawn (layout/core.py; doc/img/core_layout.png) and every bench simulates its
extraction: Magic's netlist through signoff, with each device's parallel fingers written as
one instance (`make extract`, layout/merge.py), the coil and the bias block as schematic.
The core: 380 x 771 um (the tail filter's 172 pF of MIM is 114,264 um^2 of it), the kit's
DRC clean, signoff's LVS a match (signoff/core.toml).

The last whole run: `.ci/run` on a clean clone of 5f9af47 with an empty HOME
(2026-12-26): green, with the same figures as the run of aae48ff, the estimate's last code
change; signoff/chunktank.toml SIGNOFF OPEN, with only the two items of
signoff/pending open (pushing_step, and the model's planted fault, which stops the tank at
ss instead of failing model_agreement); signoff/core.toml SIGNOFF PASS (DRC, LVS,
extraction, core_swing and its two planted faults, both caught by LVS). Corners: tt (1.2 V, 27 C), ss
(1.08 V, -20 C, slow devices, res/cap wcs), ff (1.32 V, 85 C, fast, res/cap bcs); start-up
and func over 8 fixed-seed mismatch samples. Every figure comes from ngspice on the
transistors (the core extracted, the bias block's schematic); the phase noise is an
estimate (pn/README.md); model_agreement compares the Verilog-A model with the same
transistors. signoff prints "on the schematic" for these runs because the bias block is a
schematic; the core in them is the extraction.

The rows of that run (its spec/table.md, in the datasheet's form; the same figures as the
run of 32e4608 that the datasheet names, but for pn_1m at tt, low band, -126.22 against
-126.23, and the 1/f^3 corner's least, 2.45 against 2.44 kHz):

| Row | Limit | Worst | Where | Values (count, least to greatest) | From | Status |
|---|---|---|---|---|---|---|
| oscillation frequency, high band, Vtune 0.6 V (`function_freq_hi`, func) | at least 0.97, at most 1.03 | 0.99017 GHz | tt band=0 | 1 | transistors | met |
| oscillation frequency, low band, Vtune 0.6 V (`function_freq_lo`, func) | at least 0.776, at most 0.824 | 0.815 GHz | tt band=1 | 1 | transistors | met |
| differential peak at the transistor divide-by-two input, Vtune 0.6 V, each band (`function_swing_tt`, func) | at least 250 | 527.25 mV | tt band=1 | 2, 527.25 to 530.31 | transistors | met |
| least differential peak at the divide-by-two input over Vtune 0.1 to 1.1 V, each band, every corner (`swing`, tune) | at least 250 | 350.5 mV | ff band=0 | 6, 350.5 to 516.85 | transistors | met |
| phase noise at 1 MHz offset, Vtune 0.6 V, each band, extracted (estimate) (`pn_1m`, pn) | at most -115 | -117.95 dBc/Hz | ff band=0 | 6, -129.26 to -117.95 | estimate on the transistors | met |
| high band reaches down to 0.97 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted (`cover_hi_bottom`, tune) | at most 0.97 | 0.87365 GHz | ff band=0 | 3, 0.84792 to 0.87365 | transistors | met |
| high band reaches up to 1.03 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted (`cover_hi_top`, tune) | at least 1.03 | 1.1212 GHz | ss band=0 | 3, 1.1212 to 1.154 | transistors | met |
| low band reaches down to 0.776 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted (`cover_lo_bottom`, tune) | at most 0.776 | 0.75189 GHz | ff band=1 | 3, 0.71259 to 0.75189 | transistors | met |
| low band reaches up to 0.824 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted (`cover_lo_top`, tune) | at least 0.824 | 0.85175 GHz | ss band=1 | 3, 0.85175 to 0.91092 | transistors | met |
| differential swing within 90% of its final value after EN rises, tail-filter settling included (`startup`, startup) | at most 3 | 0.40686 us | ss band=1 sample 2 | 8, 0.39424 to 0.40686 | transistors | met |
| largest gate voltage from source, drain or bulk, any MOS device, extracted (`stress_gate`, stress) | at most 1.5 | 1.381 V | ff band=1 vtune=0.1 | 6, 1.3341 to 1.381 | transistors | met |
| largest drain voltage from source or bulk, any MOS device, extracted (`stress_drain`, stress) | at most 2 | 1.7253 V | ff band=0 vtune=0.1 | 6, 1.5588 to 1.7253 | transistors | met |
| supply pushing \|df/dVDD\| at Vtune 0.6 V, each band, transistors (`pushing`, push) | at most 40 | 21.407 MHz/V | ff band=0 | 6, 2.0587 to 21.407 | transistors | met |
| power of core, buffer and mirror, bench current included, transistors (`power`, func) | at most 6.2 | 4.2982 mW | tt band=1 | 2, 2.9863 to 4.2982 | transistors | met |
| model frequency at Vtune 0.225, 0.475, 0.975 V against the extracted transistors (`model_agreement`, model) | at most 1 | 0.91197 % | ff band=0 | 6, 0.12726 to 0.91197 | model against the transistors | met |
| phase noise at 1 MHz offset at typical (estimate) (`pn_1m_stretch`, pn) | at most -122 | -123.71 dBc/Hz | tt band=0 | 2, -126.22 to -123.71 | estimate on the transistors | met (stretch, gates nothing) |
| 1/f^3 corner of the phase noise (estimate) (`flicker_corner_stretch`, pn) | at most 100 | 3.73 kHz | ss band=1 | 6, 2.45 to 3.73 | estimate on the transistors | met (stretch, gates nothing) |
| frequency shift 1 us after a 60 mV supply step while running, Vtune 0.6 V (second review, case 2) (`pushing_step`, push) | at most 40 | 533.98 MHz/V | tt band=0 | 6, 180.72 to 533.98 | transistors | missed; pending: second review, case 2: 181 to 534 MHz/V 1 us after a 60 mV supply step (push on the extracted core, worst at tt, high band; CI at 0aee0f7, the varactor's bias at 2.0 Mohm; 178 to 520 at 6ec04d9 with 1.02 Mohm), against 40; on the schematic 176 to 605 MHz/V. Three recorded attempts (design notes: "A 60 mV supply step moves the frequency", "Supply-step pushing, attempt 2", "attempt 3"): 1, cause found, the varactor's 1 Mohm bias takes about 20 us to pull back what its coupling capacitors carry (608 MHz/V); 2, bias 200 kohm: 511 MHz/V, and 40 would need 19 kohm, -117.5 dBc/Hz a resistor; 3, varactor gates on a node that follows the tank's common mode: 82.6 MHz/V (best figure), with a 4.5 kHz pole in the tuning path and 12% less swing, reverted. Not met with the tap at VDD and Vtune referred to ground as the specification fixes them |
| supply current with EN = 0, IREF included, the divide-by-two load on its own supply, from a transient (second review, R10) (`standby_current`, standby) | at most 0.3 | 0.2432 mA | ff band=1 | 6, 0.2382 to 0.2432 | transistors | met |
| largest differential peak after EN rises over the final one (design review R6) (`startup_overshoot`, startup) | at most 1.05 | 1 x | ss band=1 sample 7 | 8, 0.9999 to 1 | transistors | met |
| oscillation frequency, high band, Vtune 0.6 V, each of 8 mismatch samples (`function_freq_hi_mc`, func) | at least 0.97, at most 1.03 | 0.98772 GHz | tt band=0 sample 6 | 8, 0.98772 to 0.99401 | transistors | met |
| oscillation frequency, low band, Vtune 0.6 V, each of 8 mismatch samples (`function_freq_lo_mc`, func) | at least 0.776, at most 0.824 | 0.81728 GHz | tt band=1 sample 1 | 8, 0.81349 to 0.81728 | transistors | met |
| differential peak at the divide-by-two input, Vtune 0.6 V, each band, each of 8 mismatch samples (`function_swing_mc`, func) | at least 250 | 523.14 mV | tt band=1 sample 2 | 16, 523.14 to 548.59 | transistors | met |

Phase noise at 1 MHz (estimate, extracted): tt -123.71 / -126.22, ss -124.93 / -129.26,
ff -117.95 / -122.12 dBc/Hz (high / low band). The transfer check with the tank running
(`make -j 2 transfer` at aae48ff) holds the estimate's tuning-port terms within 1 dB at
0.3, 1, 4 and 8 MHz at ff, high band and tt, low band, every port at every point but the
filter's chain at ff, high band, 4 MHz, +1.31 dB (pn/README.md, "The tuning ports with the
tank running"; design notes: "The swing's charge on VTUNE, and VBV without a K"). -118, 3
dB inside the limit, is missed at ff, high band by 0.05 dB after three
recorded attempts (design notes: "pn_1m toward -118 dBc/Hz at ff, high band" and "The
tuning ports held to the running tank"; before the estimate's K was mended the same design
read -118.02). Against the run before the tuning path's change (CI at e98e2ff: -115.75 at
ff, high band) every other row keeps its margin but two by a hair: standby_current 0.2432
mA against 0.24311, model_agreement 0.912% against 0.910%. pushing_step stays missed
(three attempts in the design notes; signoff/pending), a little worse with the 2 Mohm
varactor bias (534 MHz/V against 520).

The datasheet, doc/datasheet.md with its plots doc/img/ds_*.png, is generated by `make
datasheet` (doc/datasheet.py) from the whole run at 32e4608 (the same design) with `make bandswitch`, `make settled`,
`make settled-rows` and `make steps` (all at this design, extracted core): it begins with
the design, says what was not measured, and gives every row with its worst figure and where,
the curves, standby, the IREF pin, pushing, band switching and the settled state.

The settled state (design notes: "The settled state is the solver's"): the slow drift that
long runs showed is Newton's error at the benches' tolerance (reltol 1e-4) on the
varactor's bias nodes; found at 1e-6, the settled frequency at Vtune 0.6 V lies 0.15 to
0.19% under the benches' reading at tt and 0.50 to 0.52% over it at ff (`make settled`,
both bands, extracted core, at ccb4642 with this tree's deck). At ff, high band against the
settled state (`make settled-rows`) model_agreement reads 0.737% and static pushing 20.20
MHz/V, both met. The benches still read the preset state; the datasheet gives both errors.

CI's time: 3182 s (53 minutes) wall and 360.0 CPU-minutes (user plus system, as .ci/run
prints them) for .ci/run on a clean clone of 5f9af47 with an empty HOME on 8 cores, nothing
else on the machine (the run of 48bff5a, on the machine of that time, took 4481 s and 507.9
CPU-minutes; each estimate now has two runs fewer); the run of aae48ff, with `make -j 2
transfer` beside it, took 5391 s and 427.8 CPU-minutes. What dominates (5f9af47):
signoff/chunktank.toml's spec, 2360 s, with its six phase-noise estimates (three ngspice
runs at once each, 26 or 32 runs, 18 to 23 minutes wall each); then its faults, 317 s;
pytest 50 s. Within the 120-minute limit on 8 cores and over the 30 minutes and 200
CPU-minutes aimed at; at 360 CPU-minutes a 2-core machine would need about 3 hours: the
estimate's cost is the lever.

## Commands

Every make target that runs Python first makes build/venv, a virtual environment with the
pinned packages of requirements.txt (`make venv`; made again when that file changes), and
runs its Python there, signoff's benches included: on a fresh clone the two commands below
need nothing else from the user.

The main job, frequency against Vtune from 0.1 to 1.1 V (here at typical, high band):

    make tune BAND=0 CORNER=tt

The tests (CI runs this, after `make tables size`, `make layout-check`, `make model` and
the main command above, which it fails on):

    make test

`make test` runs pytest (the phase-noise estimator's closed-form cases, the benches'
readers, the sizing sheet, the model and its interpolants, the readers of ngspice's files,
the datasheet's generator, the layout rule check and merge) and then `signoff run` on each
configuration in signoff/. After it, `make datasheet` writes doc/datasheet.md and its
plots (doc/img/ds_*.png) from that whole run (build/signoff/chunktank, or RUN=another
folder) and from `make bandswitch` (the band-switch bench at tt, ss and ff, outside CI, about
25 minutes a run, two at once), `make settled`, `make settled-rows` and `make steps`; a
missing input fails it. `make settled` (outside CI) finds the frequency at the bias
network's own equilibrium at tt and ff in both bands (about 30 CPU-minutes a run, four at
once); `make settled-rows` does the same at ff, high band at the model's eight Vtune points
and a second supply and prints model_agreement and static pushing from them. `make model-curves` (outside CI)
runs func at 21 Vtune points in both bands at tt and ff and compares the model's candidate
interpolants on them (model/README.md). Other
targets: `make tables` (gm/ID tables from ngspice), `make size` (the sizing sheet; fails
where a hand-written size falls short), `make pn BAND=1 CORNER=ff` (the phase-noise
estimate, 7 to 10 minutes wall a run with three ngspice runs at once), `make pn-sides
BAND=1 CORNER=tt` (the same with real injections on both sides of the tank, no mirror;
fails where mirrored devices differ by more than 1 dB; outside CI), `make crossings` (func
in both bands and stress in the high band at four corner crossings; outside CI, about 20
ngspice runs), `make -j 2 transfer` (the tuning ports' transfer with the tank running
against the estimate's tuning-port term, at ff, high band and tt, low band at once; outside
CI, about 200 CPU-minutes and 90 to 115 minutes wall a corner, pn/README.md). Each target runs into its own folder under build/. `make layout` draws the
core into build/gds/core.gds: the five blocks (layout/pair.py, varactor.py, bandbank.py,
tail.py, cmlbuf.py, each device the kit's own KLayout PCell placed and wired with gdstk)
placed and joined by layout/core.py; never committed. `make extract` writes the netlist
that every bench simulates: Magic's extraction through signoff (layout/extract.toml), then
layout/merge.py, which writes each device's parallel fingers as one instance of m copies
and keeps every capacitor (Magic writes one device a finger: 1066 in the core, 40 after;
a func run took 17 minutes before, under 3 after). `make tune`, `make pn` and `make test`
run it first. `make layout-check` (CI runs it) is the project's own measure of two kit
rules on the core, LU.b (every part of an N+ area within 20 um of a substrate tie) and the
space beside wide metal (layout/rules.py, its tests in tests/test_rules.py); the core's DRC
and LVS are signoff/core.toml's. `make blocks blocks-check` draws and checks each block
alone (outside CI; layout/blocks.toml). The core is shown in doc/img/core_layout.png and
the blocks in doc/img/blocks_layout.png (both generated by layout/plot.py). A change to
the drawing code that must move nothing is checked with `layout/samegds.py OLD.gds
NEW.gds` (flattened shapes XORed layer by layer, labels compared).

The model: `make model` compiles model/chunktank.va with OpenVAF into
build/model/chunktank.osdi (CI does too). Per band it holds frequency against Vtune at five
points (0.1, 0.35, 0.6, 0.85, 1.1 V) and draws the curve through c = (1 GHz / f)^2, which
goes as the tank's capacitance, with Steffen's monotone cubic (chosen on 21-point
transistor curves at tt, `make model-curves`, outside CI: model/README.md); the phase is
integrated on an internal node through ddt, with no events; OUTP and OUTN carry the
measured differential peak through 500 ohm. The model bench (model/bench.py, bench
`model` of signoff/chunktank.toml, row model_agreement) runs the extracted transistors at
the five points and at 0.225, 0.475 and 0.975 V as func does, writes the model's parameters
(model.params and the .model card chunktank.mod in its run folder), runs the compiled
model at the three check points and prints err_pct, the largest error. To use the model at
a corner, include that run's chunktank.mod and load the .osdi (`pre_osdi` in .control),
then instance `N1 VDD VSS IREF EN BAND VTUNE OUTP OUTN chunktank_fit`; a card holds one
band (the other band repeats its points). One band at one corner:
`signoff sim signoff/chunktank.toml model --corner tt --at band=0 --out build/sim-model`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, which CI prints. This landing is
expected to end SIGNOFF OPEN on signoff/chunktank.toml (pushing_step and the model's fault
pending) and SIGNOFF PASS on signoff/core.toml; its last whole run (Results) ended FAIL on
two items mended or listed since, and no whole run has been made on this commit. signoff/chunktank.toml is of kind models: every locked row is judged on the
transistors (the drawn core's extraction and the bias block's schematic), the coil is the
specification's lumped model (spice/coil.spice), and signoff/chunktank.limits.toml is the
locked copy of the specification's limits. signoff/core.toml (kind analog, the locked
signoff/core.limits.toml) holds the core's DRC, LVS and extraction and the row core_swing
on the extracted core alone. Planted faults: a slip in the bias block's schematic (the
func bench's swing row fails); the core's BAND pin wired to VTUNE at the top level (the
model bench's row model_agreement fails at tt and ff, 10.1 and 7.6%, but at ss the tank
stops at Vtune 0.6 V, so signoff counts no catch: listed in signoff/pending); a
slip in the pair's schematic and one in the pair's drawing (one common-centroid unit on the
other tank side), each caught by the core's LVS.

It also needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
KLayout (the kit's PCells and DRC), Magic and netgen (signoff's LVS), OpenVAF (the model),
and python3 with venv (make puts numpy, pytest, matplotlib and gdstk, pinned in
requirements.txt, into build/venv).

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file: pair, varactor, bandbank, tail, cmlbuf, bias; core and chunktank above them; coil |
| benches/ | func, tune, startup, push, standby, stress (plain ngspice decks), post.py (their figures), lib/ (bench sources, the divide-by-two load, the varactor preset, shared readers), blocks/ (the buffer's block bench), crossings/ (the corner crossings' configuration, outside CI) |
| pn/ | the phase-noise estimate (pn/README.md) |
| sizing/ | gm/ID tables and the sizing sheet |
| spiceio/ | the project's readers: rawfile.py (ngspice raw files) and netlist.py (SPICE decks); runlog.py (the lines of an ngspice log that void a run) and kit.py (the kit's .spiceinit in a run folder) |
| model/ | chunktank.va (the Verilog-A model, `make model`), bench.py (the model bench: transistors and model at the same corner), params.py (the model's parameter file) |
| signoff/ | the configuration, the locked limits, pending |
| tests/ | pytest files; cases/ (inputs written here), faults/ (planted faults), fixtures/ |
| layout/ | core.py (the drawn core), the drawn blocks (pair.py, varactor.py, bandbank.py, tail.py, cmlbuf.py), draw.py (primitives), pcell.py (one kit PCell through KLayout), merge.py (the extraction's fingers merged), extract.toml (Magic's extraction of the core), rules.py (LU.b and wide-metal spacing), samegds.py (two drawings' shapes XORed), blocks.toml (each block's DRC and LVS alone), plot.py (the layout pictures) |
| doc/ | design-notes.md (each design failure, its cause and fix), design_review.rst (the review table), img/ (plots with their generators) |

ngspice's raw files and SPICE netlists are each read by one module of the project's own,
spiceio/rawfile.py and spiceio/netlist.py: the phase-noise estimate, the gm/ID tables, the
sizing sheet and the stress bench all import them. spicelib (PyPI) reads every raw file
that ngspice 45 writes here alike to the bit (op, dc, tran, ac and noise, binary and
ascii, appended plots), but it would bring scipy and psutil into build/venv (about 115 MB)
in place of a hundred lines, and it edits netlists without flattening them with evaluated
parameters, which the estimate and the stress bench need. layout/merge.py keeps its own
line reader: it writes Magic's netlist back line for line, comments and case kept, and
compares values exactly as decimals, where spiceio evaluates them as floats.

## Standby

EN = 0 is standby: the tail's current stops at an NMOS switch below each tail device's
degeneration (gate ENT), the pair's and the buffer's bias legs are switched off, and every
node keeps a defined voltage. The IREF diode (with the same switch at 1/12 scale, always on,
so the mirror ratio holds), the tail filter, VBV and VBMID stay up, so the IP draws about
0.24 mA in standby, IREF included (the project's row standby_current, at most 0.3 mA at
every corner). At enable ENT rises about 0.15 us after EN, once VB is up, so the tail's
current forms in saturation and its channel takes charge from the filtered gate, never gives
it (design review R6, R11); at disable ENT falls within a nanosecond, the tank decays, and
VB falls about 0.2 us later (second review, case 4). After power-up the varactor's bias takes
tens of microseconds to settle, and until it has the frequency lies above its curve, out of
the band (datasheet, 'Start-up from standby').
