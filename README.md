# chunktank

chunktank is a two-band 1 GHz LC voltage-controlled oscillator at transistor level on
IHP SG13G2 (sg13_lv devices, 1.2 V supply, 1.08 to 1.32 V, -20 to 85 C). It clocks the
pixel-data serializer and column counters of an image sensor: BAND = 0 selects about
1.0 GHz (full-resolution readout), BAND = 1 about 0.8 GHz (binned readout). The aim is
-115 dBc/Hz or better at 1 MHz offset. The design's technique is tail-noise filtering:
an rppd and cap_cmim low-pass near 220 kHz on the tail's gate, and a cap_cmim on its drain
that shunts the pair's noise near twice the oscillation frequency.

```
            VDD ──┬─────────────── CT ┐
                  │        coil 2 x 5 nH, 3.14 ohm each (Q 10 at 1 GHz), lumped, not drawn
               LP ┼──────────────┬────┴────┬──────────────┐ LN
                  │  varactor    │ bandbank │   pair (x-coupled through cap_cmim,
       VTUNE ─────┤  (gates at   │  2 MIM + │    gates at VB via rppd)
                  │  VTUNE, S/D  │  NMOS sw │        │ TAIL ── Cd (2f0 shunt)
                  │  via MIM)    │  BAND    │   tail NMOS ── gate: rppd + cap_cmim, 220 kHz ── VBT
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
The core: 380 x 518 um, the kit's DRC clean, signoff's LVS a match (signoff/core.toml).

Figures from the extracted core so far, each from one `signoff sim` run named beside it
(at the commit that added this section; nominal, no mismatch samples):

| figure | high band | low band | run |
|---|---|---|---|
| frequency at Vtune 0.6 V, tt | 0.99029 GHz | 0.81517 GHz | func, tt, extracted |
| differential peak at the divider input, tt | 531.8 mV | 528.2 mV | func, tt, extracted |
| phase noise at 1 MHz, tt (estimate) | -122.78 dBc/Hz | | pn, tt, extracted (18.7 min wall) |
| phase noise at 1 MHz, ff (estimate) | -115.70 dBc/Hz | | pn, ff, extracted (the schematic: -115.24) |
| largest gate / drain voltage, ff, Vtune 0.1 to 1.1 V | 1.350 / 1.734 V | | stress, ff, extracted |
| supply pushing, ff | 21.5 MHz/V | | push, ff, extracted |
| frequency shift 1 us after a 60 mV supply step, ff | 402 MHz/V (missed, signoff/pending) | | push, ff, extracted |

The whole table below is from the last whole run on the schematic, before the core was
drawn; the whole run on the extracted core is CI's (`signoff run signoff/chunktank.toml`
and `signoff/core.toml`, in `make test`), and its table replaces this one once recorded.
The drawing moved the frequency by 3.8 to 9.7% before the retune (design notes, items 44
to 49): the varactors' strap pattern, a double count of their shared diffusion between
Magic and the kit's model, and the fixed cap XCFIX, now 17.2 um where the schematic had 22.

From `signoff run signoff/chunktank.toml` at commit b8bd0df, on the schematic: every figure
comes from ngspice on the transistor netlists, with estimated wire loads, none from a model
or an extracted layout. Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow devices, res/cap
wcs), ff (1.32 V, 85 C, fast, res/cap bcs); start-up and func over 8 fixed-seed mismatch
samples. The phase noise is an estimate (pn/README.md). That run ended SIGNOFF FAIL: the
lock check ran before the core's locked limits were copied in, the planted fault's func run
stopped on a dead output that the preset could not measure (both mended since), and the
phase-noise run at ff, high band, was refused by the estimate's log check, which read an
ngspice warning printed after an OSDI note on one line as an error. That point was rerun
after the fix with `make pn BAND=0 CORNER=ff` (same circuit): -115.24 dBc/Hz, Leeson -125.1,
1/f^3 corner 3.8 kHz, 8.1 minutes wall alone; its figures are in the table below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency, high band, Vtune 0.6 V | at least 0.97, at most 1.03 | 0.99435 | GHz | tt band=0 | 0.99435 | 0.99435 | met on the schematic |
| oscillation frequency, low band, Vtune 0.6 V | at least 0.776, at most 0.824 | 0.81063 | GHz | tt band=1 | 0.81063 | 0.81063 | met on the schematic |
| differential peak at the transistor divide-by-two input, Vtune 0.6 V, each band | at least 250 | 528.4 | mV | tt band=1 | 528.4 | 541.55 | met on the schematic |
| least differential peak at the divide-by-two input over Vtune 0.1 to 1.1 V, each band, every corner | at least 250 | 372.54 | mV | ff band=0 | 372.54 | 518.94 | met on the schematic |
| phase noise at 1 MHz offset, Vtune 0.6 V, each band, extracted (estimate) | at most -115 | -115.24 | dBc/Hz | ff band=0 | -127.66 | -115.24 | met on the schematic (ff band=0 from `make pn`, see below) |
| high band reaches down to 0.97 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at most 0.97 | 0.86891 | GHz | ff band=0 | 0.83753 | 0.86891 | met on the schematic |
| high band reaches up to 1.03 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at least 1.03 | 1.1375 | GHz | ss band=0 | 1.1375 | 1.1805 | met on the schematic |
| low band reaches down to 0.776 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at most 0.776 | 0.74333 | GHz | ff band=1 | 0.7007 | 0.74333 | met on the schematic |
| low band reaches up to 0.824 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at least 0.824 | 0.84439 | GHz | ss band=1 | 0.84439 | 0.91295 | met on the schematic |
| differential swing within 90% of its final value after EN rises, tail-filter settling included | at most 3 | 0.32925 | us | ss band=1 sample 8 | 0.32008 | 0.32925 | met on the schematic |
| largest gate voltage from source, drain or bulk, any MOS device, extracted | at most 1.5 | 1.4039 | V | ff band=1 vtune=0.1 | 1.3381 | 1.4039 | met on the schematic |
| largest drain voltage from source or bulk, any MOS device, extracted | at most 2 | 1.7597 | V | ff band=1 vtune=0.1 | 1.5472 | 1.7597 | met on the schematic |
| supply pushing \|df/dVDD\| at Vtune 0.6 V, each band, transistors | at most 40 | 25.03 | MHz/V | ff band=0 | 3.7763 | 25.03 | met on the schematic |
| power of core, buffer and mirror, bench current included, transistors | at most 6.2 | 4.3285 | mW | tt band=1 | 2.999 | 4.3285 | met on the schematic |
| model frequency at Vtune 0.225, 0.475, 0.975 V against the extracted transistors | at most 1 |  | % |  |  |  | not measured |
| phase noise at 1 MHz offset at typical (estimate) | at most -122 | -122.19 | dBc/Hz | tt band=0 | -124.36 | -122.19 | met on the schematic (stretch) |
| 1/f^3 corner of the phase noise (estimate) | at most 100 | 5.36 | kHz | ss band=0 | 3.64 | 5.36 | met on the schematic (stretch; ff band=0 from `make pn`) |
| frequency shift 1 us after a 60 mV supply step while running, Vtune 0.6 V (second review, case 2) | at most 40 | 604.91 | MHz/V | tt band=0 | 175.95 | 604.91 | missed on the schematic |
| supply current with EN = 0, IREF included, the divide-by-two load on its own supply, from a transient (second review, R10) | at most 0.3 | 0.2431 | mA | ff band=1 | 0.23819 | 0.2431 | met on the schematic |
| largest differential peak after EN rises over the final one (design review R6) | at most 1.05 | 1 | x | ss band=1 sample 3 | 0.99991 | 1 | met on the schematic |
| oscillation frequency, high band, Vtune 0.6 V, each of 8 mismatch samples | at least 0.97, at most 1.03 | 0.99171 | GHz | tt band=0 sample 7 | 0.99171 | 0.9963 | met on the schematic |
| oscillation frequency, low band, Vtune 0.6 V, each of 8 mismatch samples | at least 0.776, at most 0.824 | 0.8117 | GHz | tt band=1 sample 3 | 0.80908 | 0.8117 | met on the schematic |
| differential peak at the divide-by-two input, Vtune 0.6 V, each band, each of 8 mismatch samples | at least 250 | 518.99 | mV | tt band=1 sample 6 | 518.99 | 559.35 | met on the schematic |

Phase noise at 1 MHz, each corner and band (estimate; Leeson's figure with F = 3 beside):
tt -122.2 / -124.4 (Leeson -126.0 / -128.3), ss -123.3 / -127.7 (-126.7 / -128.8), ff
-115.2 / -119.4 (-125.1 / -128.1) dBc/Hz (high / low band). ff, high band meets -115 by
0.24 dB: the tail filter's rppd gives 42% of it through the tail gate (K 421 MHz/V, the
swing moving the varactor's capacitance where its C-V midpoint sits at 0.49 V; by hand
K^2 S_v / (2 df^2) with the filtered 4kTR of 11.3 kohm gives -119.0 dBc/Hz, the estimate
-119.03). The bench's 1 kohm VTUNE source would add -116.4 dBc/Hz there (printed beside
the estimate, not in it; |KVCO| 715 MHz/V at Vtune 0.6 V). In the whole run each pn run took
12.8 to 15.5 minutes wall beside the other benches (three ngspice runs a pn run, eight
cores for all); alone, 8.1 minutes (tt, low band and ff, high band).

Margins: gate stress 1.404 V against 1.5 (ff, low band, Vtune 0.1 V, after the band
change), pushing 25.0 MHz/V against 40 (ff, high band), the low band's top at ss
0.8444 GHz against 0.824, standby 0.243 mA against 0.3. Missed: pushing_step, 605 MHz/V
1 us after a supply step (three attempts recorded, signoff/pending).

CI on a clean clone of 7c3f719 (the extracted core) did not end green: in its whole
signoff run the six phase-noise runs ran at once on eight cores, each at about twice the
schematic's cost, and two of them (tt and ss, low band) were stopped at the bench's
40-minute time-out; the four that ended gave, extracted, tt -123.12, ss -123.51 and ff
-115.70 dBc/Hz (high band) and ff -119.72 (low band). The time-out is now 90 minutes, not
yet run through CI. Before it, up to make test took 17 minutes (make layout and make
extract 4, make tune 4, pytest 1); the whole signoff run was still going after 58. The last
green CI (86b2183, the schematic) took 1978 s, 33 minutes.

## Commands

Once, from a fresh clone: the Python packages in a virtual environment that the Makefile
then uses (what .ci/run does too):

    python3 -m venv build/venv && build/venv/bin/pip install numpy pytest matplotlib gdstk

The main job, frequency against Vtune from 0.1 to 1.1 V (here at typical, high band):

    make tune BAND=0 CORNER=tt

The tests (CI runs this, after `make tables size` and the main command above):

    make test

`make test` runs pytest (the phase-noise estimator's closed-form cases, the benches'
readers, the sizing sheet, the model and its interpolants, the readers of ngspice's files,
the datasheet's generator, the layout rule check and merge) and then `signoff run` on each
configuration in signoff/. After it, `make datasheet` writes doc/datasheet.md and its
plots (doc/img/ds_*.png) from that whole run (build/signoff/chunktank, or RUN=another
folder) and from `make bandswitch` (the band-switch bench at tt, ss and ff, outside CI, about
25 minutes a run, two at once); a missing input fails it. `make model-curves` (outside CI)
runs func at 21 Vtune points in both bands at tt and ff and compares the model's candidate
interpolants on them (model/README.md). Other
targets: `make tables` (gm/ID tables from ngspice), `make size` (the sizing sheet; fails
where a hand-written size falls short), `make pn BAND=1 CORNER=ff` (the phase-noise
estimate, 7 to 10 minutes wall a run with three ngspice runs at once), `make pn-sides
BAND=1 CORNER=tt` (the same with real injections on both sides of the tank, no mirror;
fails where mirrored devices differ by more than 1 dB; outside CI), `make crossings` (func
in both bands and stress in the high band at four corner crossings; outside CI, about 20
ngspice runs). Each target runs into its own folder under build/. `make layout` draws the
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
that failed stands in signoff/pending with its reason, which CI prints; this landing ends
SIGNOFF OPEN. signoff/chunktank.toml is of kind models: every locked row is judged on the
transistors (the drawn core's extraction and the bias block's schematic), the coil is the
specification's lumped model (spice/coil.spice), and signoff/chunktank.limits.toml is the
locked copy of the specification's limits. signoff/core.toml (kind analog, the locked
signoff/core.limits.toml) holds the core's DRC, LVS and extraction and the row core_swing
on the extracted core alone. Planted faults: a slip in the bias block's schematic (the
func bench's swing row fails); the core's BAND pin wired to VTUNE at the top level (the
model bench's row model_agreement fails: 10.9% at tt, high band, on a patched copy); a
slip in the pair's schematic and one in the pair's drawing (one common-centroid unit on the
other tank side), each caught by the core's LVS.

It also needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
KLayout (the kit's PCells and DRC), Magic and netgen (signoff's LVS), OpenVAF (the model),
and python3 with
numpy, pytest, matplotlib and gdstk (.ci/run installs these in a virtual environment).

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
VB falls about 0.2 us later (second review, case 4).
