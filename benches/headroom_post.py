import os
from pathlib import Path

from tools import oppoint

folder = Path(os.environ["SIGNOFF_DIR"])
units = [("dac_base", "DAC base"), ("dac_copy", "DAC copy"), ("dac_group", "DAC 16-unit group")]

for point, sign in (("minus", "-"), ("plus", "+")):
    for stem, label in units:
        headroom = oppoint.headroom_mv(oppoint.read_show(folder / f"{stem}_{point}.txt"))
        print(f"{label} at {sign}FS:")
        print(f"dac_headroom_mv = {headroom:.6g}")
