import os
from pathlib import Path

from tools import noise, wave

GATE_VOLTS = 1.0
LENGTH = 6e-6

folder = Path(os.environ["SIGNOFF_DIR"])
point = wave.read_values(folder / "devnoise_linear_op.txt")
measured = wave.read_values(folder / "devnoise_linear_sid.txt")["linear_sid"]

expected = noise.flicker_linear(point["linear_amps"], GATE_VOLTS - point["linear_vth"], point["linear_cgg"], LENGTH,
                                os.environ["SIGNOFF_TEMP"])
print(f"point: 10/6 at {point['linear_amps'] * 1e6:.3f} uA, Vth {point['linear_vth']:.4f} V, "
      f"flicker at 1 Hz {measured:.4e} A2/Hz against {expected:.4e} A2/Hz from NOIA")
print(f"noia_ratio = {measured / expected:.5g}")
