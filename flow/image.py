#!/usr/bin/env python3
"""Picture of the routed block from a flow work folder, reduced to a small palette image."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image

DESIGN = Path("results") / "sky130hd" / "rx_logic" / "base" / "6_final.odb"


def main(work, target):
    odb = Path(work).resolve() / DESIGN
    if not odb.is_file():
        sys.exit(f"image: no routed database at {odb}")
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "routed.png"
        script = Path(folder) / "image.tcl"
        script.write_text(f"read_db {odb}\nsave_image -width 360 {raw}\n")
        env = dict(os.environ, QT_QPA_PLATFORM="offscreen")
        subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, env=env,
                       stdout=subprocess.DEVNULL)
        Image.open(raw).convert("RGB").quantize(colors=32).save(target, optimize=True)


if __name__ == "__main__":
    main(*sys.argv[1:3])
