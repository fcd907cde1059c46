# ------------------------------------------------------------------------------------------------
# plot_pulse.py              settled pulse pair and spectra, for docs
# ------------------------------------------------------------------------------------------------
# usage: python3 scripts/plot_pulse.py TABLE PATTERN OUT.png [LABEL]

import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

table, pattern, out = sys.argv[1:4]
label = sys.argv[4] if len(sys.argv) > 4 else table
d = np.loadtxt(table, skiprows=1)
t, ant, pclk = d[:, 0], d[:, 1], d[:, 2]
half = 0.5 * pclk.max()
rises = t[1:][(pclk[1:] >= half) & (pclk[:-1] < half)]
if len(rises) < len(pattern):
    sys.exit(f"plot_pulse: {len(rises)} pulse-clock rises for {len(pattern)} bits")
dt, win = 2e-12, 1.6e-9
grid = np.arange(0, win, dt)
pos = next(i for i in range(2, len(pattern)) if pattern[i] == "1")
neg = next(i for i in range(2, len(pattern)) if pattern[i] == "0")
fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3))
for i, name in ((pos, "positive (DATA 1)"), (neg, "negative (DATA 0)")):
    w = np.interp(rises[i] + grid, t, ant)
    ax1.plot(grid * 1e9, w * 1e3, label=f"{name}, pulse {i + 1}")
    f = np.linspace(0, 15e9, 601)
    X = np.array([dt * np.sum(w * np.exp(-2j * np.pi * fk * grid)) for fk in f])
    ax2.plot(f * 1e-9, 10 * np.log10(np.abs(X) ** 2 / np.max(np.abs(X) ** 2)), label=name)
ax1.set_xlabel("time after the pulse-clock rise (ns)")
ax1.set_ylabel("v(ANT) (mV)")
ax1.legend(fontsize=7)
ax2.axvspan(3.1, 10.6, color="0.9")
ax2.set_ylim(-30, 1)
ax2.set_xlabel("frequency (GHz); band 3.1-10.6 shaded")
ax2.set_ylabel("energy density (dB)")
fig.suptitle(f"uwbtx pulse at 50 MHz; {label}", fontsize=8)
fig.tight_layout()
fig.savefig(out, dpi=90)
