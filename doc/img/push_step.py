"""Generates doc/img/push_step.png: the frequency after a 60 mV supply step while running
(push bench, third run), tt, high band, Vtune 0.6 V, schematic, for the design and the
two attempts of the design notes ("Supply-step pushing, attempt 2" and "attempt 3").

    python3 doc/img/push_step.py LABEL=RUNFOLDER [LABEL=RUNFOLDER ...]

Each RUNFOLDER is a signoff sim run folder of the push bench (holding push_step_vd.txt).
The committed PNG came from three runs of `signoff sim signoff/chunktank.toml push
--corner tt --at band=0` on the branch r12-bench before commit 43bebbb (running start;
the preset then took fixed-point steps over 150 to 200 ns) and before the bank and VBV-leg
changes: the design as it was, and copies with attempt 2 and attempt 3 applied (design
notes, items 20 and 21).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "lib"))
import osc  # noqa: E402

T_STEP, DV, BLOCK = 200e-9, 0.06, 25e-9


def curve(folder):
    t, v = osc.read_wrdata(os.path.join(folder, "push_step_vd.txt"))
    f0 = osc.frequency(*osc.window(t, v, 150e-9, 200e-9))
    mids, shift = [], []
    for a in np.arange(T_STEP + 20e-9, t[-1] - BLOCK, BLOCK):
        mids.append((a + BLOCK / 2 - T_STEP) * 1e6)
        shift.append((osc.frequency(*osc.window(t, v, a, a + BLOCK)) - f0) / DV / 1e6)
    return np.array(mids), np.array(shift)


def main(pairs):
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for pair in pairs:
        label, folder = pair.split("=", 1)
        x, y = curve(folder)
        ax.plot(x, y, label=label)
    ax.axhline(40, color="k", ls="--", lw=0.8)
    ax.text(0.02, 44, "pushing_step limit 40 MHz/V", fontsize=8)
    ax.set_xlabel("time after the 60 mV supply step (us)")
    ax.set_ylabel("frequency shift / step (MHz/V)")
    ax.set_title("signoff sim push, tt, band=0 (high), Vtune 0.6 V, schematic, branch r12-bench", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), "push_step.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
