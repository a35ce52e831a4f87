import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# cell, its Verilog-A source and the compiled model
VERILOG_A = {"muldiv": ("views/muldiv.va", "build/views/muldiv.osdi")}

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")


class ModelError(Exception):
    pass


def module_ports(source):
    """The name and the ports, in order, of the first module of a Verilog-A file."""
    source = Path(source)
    if not source.is_file():
        raise ModelError(f"{source}: no such Verilog-A source")
    text = re.sub(r"/\*.*?\*/", " ", source.read_text(errors="replace"), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    found = MODULE.search(text)
    if found is None:
        raise ModelError(f"{source}: no module header 'module NAME(PORTS);' to read")
    ports = [port.strip() for port in found.group(2).split(",")]
    if not all(re.fullmatch(r"\w+", port) for port in ports):
        raise ModelError(f"{source}: cannot read the ports of module {found.group(1)}, '{found.group(2).strip()}'")
    return found.group(1), ports


def compile_model(source, target):
    """Compiles a Verilog-A source into an OSDI file with OpenVAF."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ModelError(f"{source}: no such Verilog-A source")
    command = shutil.which("openvaf")
    if command is None:
        raise ModelError(f"openvaf is not on PATH, so {source} can't be compiled")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    done = subprocess.run([command, str(source), "-o", str(target)], capture_output=True, text=True)
    plain = re.sub(r"\x1b\[[0-9;]*m", "", done.stderr + done.stdout)
    said = [line.strip() for line in plain.splitlines() if line.strip()]
    if done.returncode != 0 or not target.is_file():
        # OpenVAF names the cause in its first error line
        cause = next((line for line in said if "error" in line.lower()), said[-1] if said else "no output")
        raise ModelError(f"openvaf failed on {source} with exit {done.returncode}: {cause}")
    return target


def build(cell, project=ROOT):
    source, target = (project / path for path in VERILOG_A[cell])
    compile_model(source, target)
    return target
