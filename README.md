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
                  │              │          │   (+ low-band tail cut by BAND; standby dummy)
                  └──── cmlbuf (AC-coupled) ── OUTP/OUTN ── divide-by-two input (bench load)
  IREF ─ bias (cascoded mirror; VB VBV VBT VBBUF VBMID VBD; EN switches the legs)
```

Pins: `chunktank VDD VSS IREF EN BAND VTUNE OUTP OUTN` (spice/chunktank.spice). IREF is
100 uA sunk by the IP; EN = 1 runs; EN = 0 is standby (see below).

## Results

RESULTS_TABLE

## Commands

The main job, frequency against Vtune from 0.1 to 1.1 V (here at typical, high band):

    make tune BAND=0 CORNER=tt

The tests (CI runs this, after `make tables size`):

    make test

`make test` runs pytest (the phase-noise estimator's closed-form cases, the sizing sheet)
and then `signoff run` on each configuration in signoff/. Other targets: `make tables`
(gm/ID tables from ngspice), `make size` (the sizing sheet; fails where a hand-written
size falls short), `make pn BAND=1 CORNER=ff` (the phase-noise estimate, about 5 minutes
wall and 12 to 14 ngspice-minutes a run). `make layout`, `make model` and
`make datasheet` are not built yet and say so.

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
| benches/ | func, tune, startup, push, stress (plain ngspice decks), post.py (their figures), lib/ (bench sources, the divide-by-two load, shared readers), blocks/ (the buffer's block bench) |
| pn/ | the phase-noise estimate (pn/README.md) |
| sizing/ | gm/ID tables and the sizing sheet |
| signoff/ | the configuration, the locked limits, pending |
| tests/ | pytest files; cases/ (inputs written here), faults/ (planted faults), fixtures/ |
| docs/ | design-notes.md (each design failure, its cause and fix), review.md (the review table) |

## Standby

EN = 0 turns the pair and the buffer off and keeps every node at a defined voltage. The
tail keeps its current, carried from VDD by a dummy device, so that it never falls into
deep triode and dumps no channel charge on its filtered gate at enable (design review R6),
and so that at disable the tank stops before the pair's gate bias falls (second review,
case 4). Standby therefore draws about the running tail current (1.2 or 2.3 mA): a
datasheet figure, not a row of the specification.
