import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KITS = {
    "sky130": (PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc", "sky130",
               "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    "sg13g2": (PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc", "sg13g2",
               "sg13_hv_nmos", "sg13_hv_pmos"),
}
DEVICES = (("n", 2, 1), ("p", 2, 1))

SCRIPT = """\
cellname create top
load top
box values 0 0 0 0
magic::gencell {library}::{device} inst1 w {width} l {length} nf 2 guard 1
select top cell
gds write {gds}
quit -noprompt
"""


def measure(kit, polarity, width, length, folder):
    magicrc, library, nmos, pmos = KITS[kit]
    device = nmos if polarity == "n" else pmos
    gds = folder / f"{kit}_{polarity}.gds"
    script = folder / f"{kit}_{polarity}.tcl"
    script.write_text(SCRIPT.format(library=library, device=device, width=width, length=length, gds=gds))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                   cwd=folder, check=True, capture_output=True, timeout=300)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"magic wrote an empty {device} into {gds}")
    return device, box.width(), box.height()


def main():
    print(f"{'kit':<8} {'device':<32} {'w x nf, l (um)':<16} {'bbox (um)':<16} {'area (um2)':>10}")
    with tempfile.TemporaryDirectory() as folder:
        for kit in KITS:
            for polarity, width, length in DEVICES:
                device, w, h = measure(kit, polarity, width, length, Path(folder))
                print(f"{kit:<8} {device:<32} {f'{width} x 2, {length}':<16} {f'{w:.3f} x {h:.3f}':<16} {w * h:>10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
