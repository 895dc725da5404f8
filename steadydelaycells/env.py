"""Where the kit, the flow and the tools are; every failure is one line that names the fix."""
import os
import shutil
from pathlib import Path


class SetupError(SystemExit):
    """A missing kit, flow or tool: exits with one line that names the fix."""

    def __init__(self, msg):
        super().__init__(f"error: {msg}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set; export PDK_ROOT=<folder holding sky130A>")
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise SetupError(f"PDK_ROOT={root} has no sky130A; point PDK_ROOT at the folder holding sky130A")
    return p


def flow_home() -> Path:
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise SetupError("FLOW_HOME is not set; export FLOW_HOME=<OpenROAD-flow-scripts/flow>")
    p = Path(root)
    if not (p / "platforms" / "sky130hs").is_dir():
        raise SetupError(f"FLOW_HOME={root} has no platforms/sky130hs; point FLOW_HOME at ORFS' flow folder")
    return p


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"'{name}' is not on PATH; install it or add its folder to PATH")
    return path


def sky130a() -> Path:
    return pdk_root() / "sky130A"


def magicrc() -> Path:
    return sky130a() / "libs.tech" / "magic" / "sky130A.magicrc"


def hs_platform() -> Path:
    return flow_home() / "platforms" / "sky130hs"


def hs_gds() -> Path:
    return hs_platform() / "gds" / "sky130_fd_sc_hs.gds"


def hs_lef() -> Path:
    return hs_platform() / "lef" / "sky130_fd_sc_hs_merged.lef"


def hs_tlef() -> Path:
    return hs_platform() / "lef" / "sky130_fd_sc_hs.tlef"


def cpus() -> int:
    """CPUs this process may run on (taskset, CI runners): os.cpu_count() counts the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1
