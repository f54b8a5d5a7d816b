"""Comparator offset by trim search"""

import ctypes
import os
import sys

sys.path.insert(0, "model")
from measure import trim_search

LIBRARY = "/usr/local/lib/libngspice.so"
RANGE_V = 15e-3
STEPS = 8

DECK = """comparator offset bench
.include {header}
.include {netlist}

Xcomp cmpp cmpn comp_clk dec pd vdda 0 comparator

* supply
VDDA vdda 0 {{vdd}}

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* Inputs 20 mV above VDDA, where the sample-and-hold leaves them (14 to 25 mV
* over the corners, sense bench), through 2 kohm into the 200 fF of a hold
* capacitor
VINP inp_source 0 {common}
VINN inn_source 0 {common}
RINP inp_source cmpp 2k
RINN inn_source cmpn 2k
CINP cmpp 0 200f
CINN cmpn 0 200f

* COMP_CLK at 50 MHz with 100 ps edges, rising at 5 and 25 ns
VCOMP comp_source 0 pulse(0 {{vddd}} 4.95n 100p 100p 4.9n 20n)
RCOMP comp_source comp_clk 200

.end
"""

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


class Simulator:
    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.callbacks = (
            SEND_CHAR(self._output),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(lambda status, unload, quit, ident, user: 0),
            BACKGROUND(lambda running, ident, user: 0),
        )
        output, status, leave, background = self.callbacks
        self.library.ngSpice_Init(output, status, leave, None, None, background, None)

    def _output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        lowered = line.lower()
        if "error" in lowered and "no error" not in lowered:
            self.errors.append(line)
        return 0

    def command(self, text):
        self.errors.clear()
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.errors:
            raise RuntimeError(f"ngspice failed on '{text}': {' / '.join(self.errors) or status}")

    def last_value(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise RuntimeError(f"ngspice gave no vector {name}")
        return info.contents.real[info.contents.length - 1]


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = vdd + 20e-3
    deck_path = os.path.join(run_folder, "comp_offset.sp")
    with open(deck_path, "w") as deck:
        deck.write(DECK.format(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            common=common,
        ))

    # Load the deck once, from the run folder, where ngspice leaves its files
    os.chdir(run_folder)
    print(f"loading the comparator at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")
    simulator = Simulator(os.path.join(run_folder, "ngspice.log"))
    simulator.command("set num_threads=1")
    simulator.command(f"source {deck_path}")
    simulator.command("save dec")

    # Decide on one differential input, CMPN above CMPP by difference volts
    def decide(difference):
        simulator.command(f"alter vinp dc = {common - difference / 2:.9f}")
        simulator.command(f"alter vinn dc = {common + difference / 2:.9f}")
        simulator.command("tran 20p 32n")
        level = simulator.last_value("dec")
        simulator.command("destroy all")
        decision = level > vdd / 2
        print(f"  input {difference * 1e3:+8.4f} mV: DEC {int(decision)}")
        return decision

    # Search the threshold
    try:
        threshold = trim_search(decide, -RANGE_V, RANGE_V, STEPS)
    except (RuntimeError, ValueError) as failure:
        print(f"comparator offset search failed: {failure}")
        return 1
    print(f"vos_mv = {threshold * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
