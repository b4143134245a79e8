"""ctypes binding of the C bring-up code, built with gcc into a shared library."""

import ctypes
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "c/ilcm_bringup.c"
REGISTERS = ROOT / "c/ilcm_registers.h"

# never -march=native: gcc 12 miscompiles under it on some hosts
FLAGS = ["-O2", "-std=c99", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC"]

READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Settings(ctypes.Structure):
    _fields_ = [("latency", ctypes.c_uint), ("slow_k", ctypes.c_uint), ("poll_cycles", ctypes.c_uint),
                ("poll_limit", ctypes.c_uint)]


class Calibration(ctypes.Structure):
    _fields_ = [("band", ctypes.c_uint), ("code", ctypes.c_uint), ("trim", ctypes.c_uint)]


def build(folder, source=SOURCE):
    """Compile the library into folder; raises RuntimeError with gcc's output on failure."""
    if shutil.which("gcc") is None:
        raise RuntimeError("gcc is not on PATH")
    library = Path(folder) / "libilcm_bringup.so"
    done = subprocess.run(["gcc", *FLAGS, f"-I{ROOT / 'c'}", "-o", str(library), str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"gcc could not build {Path(source).name}:\n{done.stderr}")
    return library


def load(library):
    lib = ctypes.CDLL(str(library))
    bus, settings, calibration = ctypes.POINTER(Bus), ctypes.POINTER(Settings), ctypes.POINTER(Calibration)
    lib.ilcm_cold_start.argtypes = [bus, settings, calibration]
    lib.ilcm_warm_start.argtypes = [bus, settings, calibration]
    lib.ilcm_wait_for_lock.argtypes = [bus, settings]
    for function in (lib.ilcm_cold_start, lib.ilcm_warm_start, lib.ilcm_wait_for_lock):
        function.restype = ctypes.c_int
    lib.ilcm_last_message.argtypes = []
    lib.ilcm_last_message.restype = ctypes.c_char_p
    lib.ilcm_status_name.argtypes = [ctypes.c_int]
    lib.ilcm_status_name.restype = ctypes.c_char_p
    return lib


def register_field(name):
    """A value #defined in the generated register header, such as ILCM_LATENCY_LATENCY_RESET."""
    found = re.search(rf"^#define {name} (0x[0-9A-Fa-f]+|\d+)u?$", REGISTERS.read_text(), re.MULTILINE)
    if found is None:
        raise RuntimeError(f"{name} is not in {REGISTERS.name}")
    return int(found.group(1), 0)


def make_bus(read, write, wait):
    """A Bus over Python functions; keep the returned object alive while C holds it."""
    return Bus(READ(lambda context, address: read(address)),
               WRITE(lambda context, address, value: write(address, value)),
               WAIT(lambda context, cycles: wait(cycles)), None)
