import importlib.util
import shutil
import subprocess

from ancil import tech

OSDI = ("psp103.osdi", "r3_cmc.osdi")


def load_script(name, path):
    """A cell script loaded under a name of its own, because every cell folder has a schematic.py and a benches.py."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ngspice_folder():
    """The kit's ngspice folder (models and OSDI files)."""
    return tech.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(folder, osdi=OSDI):
    """One thread a run, and the kit's compiled device models."""
    kit = ngspice_folder()
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit}/osdi/{name}" for name in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck="run.sp", timeout=300):
    """ngspice's output of one batch run in folder, which must already hold its .spiceinit; a failed run raises."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout + result.stderr
