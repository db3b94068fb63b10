"""Main-switch VGS at Vin = VDD against the number of CB units, for the charge balance in the design note."""

import argparse
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = r"xcb\d+ cbt cbb cap_cmim w=6.4u l=6.4u"


def variant(units, folder):
    text = (ROOT / "spice/sarp_bootstrap.spice").read_text()
    lines = [line for line in text.splitlines() if not re.fullmatch(UNIT, line.strip())]
    anchor = next(i for i, line in enumerate(lines) if line.startswith("* bootstrap capacitor"))
    lines[anchor + 1:anchor + 1] = [f"xcb{i} cbt cbb cap_cmim w=6.4u l=6.4u" for i in range(units)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sarp_bootstrap.spice").write_text("\n".join(lines) + "\n")

    # the pair's schematic, with this bootstrap beside it and the reset switch from spice/
    pair = (ROOT / "spice/sarp_pair.spice").read_text()
    (folder / "sarp_pair.spice").write_text(pair.replace(".include sarp_bpswitch.spice", ".include spice/sarp_bpswitch.spice"))
    config = folder / "cb.toml"
    config.write_text(
        'include = "signoff/sarp.limits.toml"\n'
        "[library]\n"
        'cells = ["sarp_pair", "sarp_phasegen", "sarp_caparray"]\n'
        'schematic = "spice/{cell}.spice"\n'
        "[[cell]]\n"
        'name = "sarp_pair"\n'
        f'schematic = "{(folder / "sarp_pair.spice").relative_to(ROOT)}"\n'
        "[[bench]]\n"
        f'name = "cb{units}"\n'
        'deck = "tools/cb_sweep.sp"\n')
    return config


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--units", default="6,8,10,12,14")
    args = parser.parse_args()
    print("units  CB (fF)  VGS (V)")
    for units in (int(text) for text in args.units.split(",")):
        config = variant(units, ROOT / "build/cbsweep" / f"{args.corner}_{units}")
        result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), f"cb{units}", "--corner", args.corner],
                                cwd=ROOT, capture_output=True, text=True, check=False)
        found = re.search(r"vgs=([-0-9.e]+)", result.stdout)
        if result.returncode != 0 or not found:
            raise SystemExit(f"CB sweep with {units} units failed:\n{result.stdout}{result.stderr}")
        print(f"{units:5d}  {units * 62.5:7.1f}  {float(found.group(1)):.4f}")


if __name__ == "__main__":
    main()
