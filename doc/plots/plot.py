import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import rawfile
from measure.compression import level_gains, stepped_levels
from measure.sparam import network_from_raw
from measure.waveform import Waveform

RUNS = Path(sys.argv[1])
OUT = Path(__file__).parent
NOTE = "extracted core, tt, make plots"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


# S-PARAMETERS
on = network_from_raw(RUNS / "sparam_on/tt/sparam.raw")
off = network_from_raw(RUNS / "sparam_off/tt/sparam.raw")
figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
ghz = on.f / 1e9
left.plot(ghz, on.s_db[:, 1, 0], label="S21 on")
left.plot(ghz, off.s_db[:, 1, 0], label="S21 off")
left.axhline(-1.8, color="grey", linestyle=":")
left.axhline(-35, color="grey", linestyle=":")
left.set_xlabel("frequency (GHz)")
left.set_ylabel("dB")
left.legend()
right.plot(ghz, on.s_db[:, 0, 0], label="S11 on")
right.plot(ghz, on.s_db[:, 1, 1], label="S22 on")
right.plot(ghz, off.s_db[:, 0, 0], label="S11 off")
right.axhline(-10, color="grey", linestyle=":")
right.set_xlabel("frequency (GHz)")
right.legend()
figure.suptitle(f"S-parameters ({NOTE})", fontsize=10)
save(figure, "sparam_tt.png")

# COMPRESSION
vectors = rawfile.read(RUNS / "compression/tt/compression.raw")
# levels as in benches/compression.sp
levels, dwells = stepped_levels(12, 1, 13, 470e-9, 0, 120e-9)
power, gain = level_gains(vectors["time"], vectors["v(rf_out)"], 1e9, levels, dwells, 10e-9)
figure, axis = plt.subplots(figsize=(5, 3.6))
axis.plot(power, gain - gain[0], marker="o")
axis.axhline(-1, color="grey", linestyle=":")
axis.set_xlabel("available input power (dBm)")
axis.set_ylabel("gain change at 1 GHz (dB)")
axis.set_title(f"Compression ({NOTE})", fontsize=10)
save(figure, "compression_tt.png")

# SWITCHING
vectors = rawfile.read(RUNS / "switching/tt/switching.raw")
centers, envelope = Waveform(vectors["time"], vectors["v(rf_out)"], "output").envelope(1e9)
figure, axis = plt.subplots(figsize=(7, 3.6))
axis.plot(centers * 1e9, 20 * np.log10(2 * envelope / 0.2), label="RF_OUT envelope, dB against the through level")
axis.plot(vectors["time"] * 1e9, 20 * vectors["v(en)"] - 80, label="EN (20 dB per volt, offset)")
axis.set_xlabel("time (ns)")
axis.set_ylabel("dB")
axis.legend(fontsize=8)
axis.set_title(f"Switching at 1 GHz, -10 dBm ({NOTE})", fontsize=10)
save(figure, "switching_tt.png")
