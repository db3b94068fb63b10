"""The planted one-unit CB must move the model: its fitted gate drive and its SFDR, at the typical corner.

The fit as built is the model bench's own, from a sign-off run; the fit with
the fault is made here in a patched copy of the project.
"""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError, model, model_bench, spectrum  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "cb_one_unit.patch"
FIT_CONFIG = """include = "signoff/sarp.toml"

[[bench]]
name = "model_fit"
command = "python3 -m sarp.model_bench --fit-only"
cell = ["sarp_pair", "sarp_phasegen", "sarp_caparray"]
"""
LEAST_VGS_DROP = 0.1
LEAST_SFDR_MOVE = 3.0


def copy_project(target):
    if target.exists():
        shutil.rmtree(target)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    (target / "signoff" / "model_fit.toml").write_text(FIT_CONFIG)


def fit(copy, corner):
    """The fit with the fault, made by the model bench in the patched copy."""
    output = Path("build") / "signoff" / "model_fit"
    done = subprocess.run(["signoff", "sim", "signoff/model_fit.toml", "model_fit", "--corner", corner,
                           "--out", str(output)], cwd=copy, capture_output=True, text=True)
    (copy / "model_fit.log").write_text(done.stdout + done.stderr)
    path = copy / output / "spec" / "model_fit" / corner / "model_parameters.json"
    if not path.is_file():
        raise RuntimeError(f"{copy.name}: the model fit wrote no parameters; see {copy / 'model_fit.log'}")
    return path


def figures(path, folder):
    """The fitted final VGS at Vin = VDD, and the model's SFDR with the fit in a file."""
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RuntimeError(f"no fit in {path} ({error})") from None
    folder.mkdir(parents=True, exist_ok=True)
    held = model_bench.run_model(folder, parameters)
    return {"model_sfdr_db": spectrum.sfdr(held, coherent=True).sfdr_db,
            "fit_vgs_at_vdd": float(model.polyval(parameters["vgs_final"], parameters["vdd"])) / parameters["vdd"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sarp", help="sign-off run folder with the fit as built")
    parser.add_argument("--build", default="build/fault_model")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()

    faulty = build / "cb_one_unit"
    copy_project(faulty)
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=faulty, capture_output=True, text=True)
    if applied.returncode != 0:
        print(f"error: {PATCH.name} does not apply: {applied.stderr.strip()}", file=sys.stderr)
        return 1

    try:
        before = figures(Path(arguments.run) / "spec" / "model" / arguments.corner / "model_parameters.json",
                         build / "as_built")
        subprocess.run(["make", "layout"], cwd=faulty, check=True, stdout=subprocess.DEVNULL)
        after = figures(fit(faulty, arguments.corner), build / "with_fault")
    except (RuntimeError, MeasurementError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    drop = before["fit_vgs_at_vdd"] - after["fit_vgs_at_vdd"]
    move = before["model_sfdr_db"] - after["model_sfdr_db"]
    lines = [
        f"fault_cb_one_unit at {arguments.corner}, pair extracted: fit as built from {arguments.run}, "
        f"fit with the fault in a patched copy",
        f"fitted final VGS at Vin = VDD: {before['fit_vgs_at_vdd']:.3f} VDD as built, "
        f"{after['fit_vgs_at_vdd']:.3f} VDD with one CB unit",
        f"model SFDR: {before['model_sfdr_db']:.1f} dB as built, {after['model_sfdr_db']:.1f} dB with one CB unit",
    ]
    caught = drop > LEAST_VGS_DROP and abs(move) > LEAST_SFDR_MOVE
    lines.append("the model moves with the fault" if caught else
                 f"MISSED: the fault must lower the fitted VGS by {LEAST_VGS_DROP} VDD and move the "
                 f"model SFDR by {LEAST_SFDR_MOVE} dB")
    (build / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
