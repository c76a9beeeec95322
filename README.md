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

From `signoff run signoff/chunktank.toml` at commit 910d2ae (the commit before this table was
added; no circuit or bench changed since), on the schematic: every figure comes from
ngspice on the transistor netlists, with estimated wire loads, none from a model or an
extracted layout. Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow devices, res/cap
wcs), ff (1.32 V, 85 C, fast, res/cap bcs); start-up over 8 fixed-seed mismatch samples.
The phase noise is an estimate (pn/README.md). The verdict was SIGNOFF FAIL before the
pending list was brought up to date, and is SIGNOFF OPEN with it: the misses are in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency, high band, Vtune 0.6 V | at least 0.97, at most 1.03 | 0.99914 | GHz | tt band=0 | 0.99914 | 0.99914 | met on the schematic |
| oscillation frequency, low band, Vtune 0.6 V | at least 0.776, at most 0.824 | 0.80611 | GHz | tt band=1 | 0.80611 | 0.80611 | met on the schematic |
| differential peak at the transistor divide-by-two input, Vtune 0.6 V, each band | at least 250 | 526.57 | mV | tt band=1 | 526.57 | 547.99 | met on the schematic |
| least differential peak at the divide-by-two input over Vtune 0.1 to 1.1 V, each band, every corner | at least 250 | 370.11 | mV | ff band=0 | 370.11 | 519.82 | met on the schematic |
| phase noise at 1 MHz offset, Vtune 0.6 V, each band, extracted (estimate) | at most -115 | -113.19 | dBc/Hz | tt band=1 | -125.54 | -113.19 | missed on the schematic |
| high band reaches down to 0.97 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at most 0.97 | 0.86875 | GHz | ff band=0 | 0.83769 | 0.86875 | met on the schematic |
| high band reaches up to 1.03 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at least 1.03 | 1.1375 | GHz | ss band=0 | 1.1375 | 1.1822 | met on the schematic |
| low band reaches down to 0.776 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at most 0.776 | 0.73836 | GHz | ff band=1 | 0.69569 | 0.73836 | met on the schematic |
| low band reaches up to 0.824 GHz over Vtune 0.1 to 1.1 V, untrimmed, extracted | at least 0.824 | 0.83538 | GHz | ss band=1 | 0.83538 | 0.90407 | met on the schematic |
| differential swing within 90% of its final value after EN rises, tail-filter settling included | at most 3 | 0.064697 | us | ss band=1 sample 7 | 0.061952 | 0.064697 | met on the schematic |
| largest gate voltage from source, drain or bulk, any MOS device, extracted | at most 1.5 | 1.4594 | V | ff band=0 vtune=0.1 | 1.3625 | 1.4594 | met on the schematic |
| largest drain voltage from source or bulk, any MOS device, extracted | at most 2 | 1.7506 | V | ff band=0 vtune=0.1 | 1.5079 | 1.7506 | met on the schematic |
| supply pushing \|df/dVDD\| at Vtune 0.6 V, each band, transistors | at most 40 | 39.976 | MHz/V | ss band=0 | 11.828 | 39.976 | met on the schematic |
| power of core, buffer and mirror, bench current included, transistors | at most 6.2 | 4.2755 | mW | tt band=1 | 3.006 | 4.2755 | met on the schematic |
| model frequency at Vtune 0.225, 0.475, 0.975 V against the extracted transistors | at most 1 |  | % |  |  |  | not measured |
| phase noise at 1 MHz offset at typical (estimate) | at most -122 | -113.19 | dBc/Hz | tt band=1 | -121.47 | -113.19 | missed on the schematic (stretch) |
| 1/f^3 corner of the phase noise (estimate) | at most 100 | 5.66 | kHz | ss band=0 | 3.94 | 5.66 | met on the schematic (stretch) |
| frequency shift 1 us after a 60 mV supply step while running, Vtune 0.6 V (second review, case 2) | at most 40 | 607.68 | MHz/V | tt band=0 | 158.22 | 607.68 | missed on the schematic |

Phase noise at 1 MHz, each corner and band (estimate, same run; Leeson's figure with
F = 3 beside): tt -121.5 / -113.2 (Leeson -126.0 / -128.1), ss -121.0 / -125.5, ff
-115.0 / -119.1 dBc/Hz (high / low band). The tt low band misses -115 (design notes,
item 17); ff high band meets it by 0.02 dB. Each pn run took 6.5 to 8.7 minutes wall
(17 to 22 ngspice-minutes, three ngspice runs at once, beside the other benches).

Thin margins in the same run: the pair's gate stress 1.459 V against 1.5 (ff, high band,
Vtune 0.1 V, at enable); pushing 39.98 MHz/V against 40 (ss, high band); the low band's
top at ss 0.8354 GHz against 0.824. The high band's |KVCO| reaches 680 MHz/V at ff
(tune), above the plan's 250 to 350, so the bench's 1 kohm VTUNE source alone would add
-112 to -121 dBc/Hz (printed beside the estimate, not in it).

## Commands

The main job, frequency against Vtune from 0.1 to 1.1 V (here at typical, high band):

    make tune BAND=0 CORNER=tt

The tests (CI runs this, after `make tables size` and the main command above):

    make test

`make test` runs pytest (the phase-noise estimator's closed-form cases, the benches'
readers, the sizing sheet) and then `signoff run` on each configuration in signoff/. Other
targets: `make tables` (gm/ID tables from ngspice), `make size` (the sizing sheet; fails
where a hand-written size falls short), `make pn BAND=1 CORNER=ff` (the phase-noise
estimate, 7 to 10 minutes wall a run with three ngspice runs at once), `make pn-sides
BAND=1 CORNER=tt` (the same with real injections on both sides of the tank, no mirror;
fails where mirrored devices differ by more than 1 dB; outside CI), `make crossings` (func
in both bands and stress in the high band at four corner crossings; outside CI, about 20
ngspice runs). Each target runs into its own folder under build/. `make layout`,
`make model` and `make datasheet` are not built yet and say so.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, which CI prints; this landing ends
SIGNOFF OPEN. signoff/chunktank.toml is of kind models: every locked row is judged on the
transistors (the schematic while the core is undrawn), the coil is the specification's
lumped model (spice/coil.spice), and signoff/chunktank.limits.toml is the locked copy of
the specification's limits.

It also needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and
python3 with numpy, pytest and matplotlib (.ci/run installs these in a virtual
environment).

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file: pair, varactor, bandbank, tail, cmlbuf, bias; core and chunktank above them; coil; wireload (estimated wire loads while the core is undrawn) |
| benches/ | func, tune, startup, push, standby, stress (plain ngspice decks), post.py (their figures), lib/ (bench sources, the divide-by-two load, the varactor preset, shared readers), blocks/ (the buffer's block bench), crossings/ (the corner crossings' configuration, outside CI) |
| pn/ | the phase-noise estimate (pn/README.md) |
| sizing/ | gm/ID tables and the sizing sheet |
| signoff/ | the configuration, the locked limits, pending |
| tests/ | pytest files; cases/ (inputs written here), faults/ (planted faults), fixtures/ |
| doc/ | design-notes.md (each design failure, its cause and fix), design_review.rst (the review table), img/ (plots with their generators) |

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
