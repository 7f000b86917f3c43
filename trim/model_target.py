"""The model target: the real-number model of the receiver in Icarus, driven through cocotb.

A reading is the model's baseband amplitude with the LO tuned near the TX tone; a reading beyond the
TIA's output range raises ClippedReading. Every call blocks, so the search runs in a thread that
cocotb's bridge started (run_blocking), while the simulator advances between readings.
"""

import math
import pathlib
import sys

from trim.search import FULL, ClippedReading, code_of, code_word

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["phasor.sv", "canceller.sv", "front_end.sv", "baseband.sv", "ishcan_model.sv"]
TOP = "ishcan_model"

# the parameter file: one "name = value" line each, names as in the model
PARAMETERS = {
    "frequency": "Hz, the TX tone",
    "r_unit": "ohm, one R unit's rppd",
    "c_unit": "F, one C unit's MIM",
    "r_switch": "ohm, one steering switch on",
    "c_inner_r": "F, an R branch's inner node",
    "c_inner_c": "F, a C branch's inner node",
    "c_fixed": "F, the canceller on rfp at every code",
    "g_fixed": "S, the same, its real part",
    "c_txp": "F, txp to gnd besides the branches",
    "c_txm": "F, txm to gnd besides the branches",
    "c_tx_cross": "F, txp to txm",
    "sigma_r": "relative standard deviation of one R unit",
    "sigma_c": "relative standard deviation of one C unit",
    "r_replica": "ohm, the replica's source resistance a side",
    "e_replica": "V peak, the replica's differential EMF",
    "r_antenna": "ohm, the antenna port",
    "c_series": "F, cs",
    "y_in_re": "S, balun and LNTA input admittance at rfp",
    "y_in_im": "S",
    "g_m_re": "S, LNTA output current x over v(rfp)",
    "g_m_im": "S",
    "mixer_gain": "baseband current of the I path over the circulating RF current",
    "z_tia": "ohm, the TIA's differential transimpedance at the offset",
    "v_range": "V, the TIA's differential output range",
}


class ParameterError(ValueError):
    """A parameter file that is missing, or not exactly one finite number for each name."""


def read_parameters(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in PARAMETERS:
            raise ParameterError(f"{path}:{number}: '{line.strip()}' is not a parameter of the model")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} = '{value}' is not a number") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    return values


def write_parameters(path, values):
    lines = [f"{name} = {values[name]:.10g}  # {PARAMETERS[name]}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


class ModelTarget:
    def __init__(self, dut, parameters):
        from cocotb.task import resume

        self.dut = dut
        self.parameters = dict(parameters)
        self._resume = resume
        self._call(self._load)

    def _call(self, coroutine, *args, **keywords):
        return self._resume(coroutine)(*args, **keywords)

    async def _settle(self):
        from cocotb.triggers import Timer

        await Timer(1, "ns")

    async def _load(self):
        for name, value in self.parameters.items():
            getattr(self.dut, name).value = float(value)
        self.dut.tx_level.value = 1.0
        self.dut.e_leak_re.value = 0.0
        self.dut.e_leak_im.value = 0.0
        self.dut.seed.value = 0
        self.dut.search_start.value = 0
        self.dut.code.value = 0
        await self._settle()

    async def _set(self, **values):
        for name, value in values.items():
            getattr(self.dut, name).value = value
        await self._settle()

    async def _read(self, code):
        self.dut.code.value = code_word(code)
        await self._settle()
        return (float(self.dut.reading.value), bool(int(self.dut.clip.value)),
                complex(float(self.dut.x_re.value), float(self.dut.x_im.value)),
                complex(float(self.dut.i_canc_re.value), float(self.dut.i_canc_im.value)))

    async def _exhaustive(self):
        from cocotb.triggers import RisingEdge

        self.dut.search_start.value = 1
        await RisingEdge(self.dut.search_done)
        self.dut.search_start.value = 0
        await self._settle()
        return code_of(int(self.dut.best_code.value))

    # the target's two calls
    def reading(self, code):
        value, clipped, _, _ = self._call(self._read, code)
        if clipped:
            raise ClippedReading(f"the TIA clips at code {tuple(code)}: {value:.3g} V against its "
                                 f"{self.parameters['v_range']:.3g} V range")
        return value

    def set_tx_level(self, db):
        self._call(self._set, tx_level=10 ** (db / 20))

    # the bench's calls
    def set_leakage(self, emf):
        """The antenna's EMF at full TX level, a phasor against the replica's EMF."""
        self._call(self._set, e_leak_re=complex(emf).real, e_leak_im=complex(emf).imag)

    def set_draw(self, seed):
        """Unit errors of draw seed (0: the nominal canceller)."""
        self._call(self._set, seed=int(seed))

    def output(self, code):
        """The LNTA's output current x at code, whether the baseband clips or not."""
        return self._call(self._read, code)[2]

    def norton(self, code):
        """The canceller's current into rfp held at 0 V at code."""
        return self._call(self._read, code)[3]

    def antenna_admittance(self):
        omega = 2 * math.pi * self.parameters["frequency"]
        return 1 / complex(self.parameters["r_antenna"], -1 / (omega * self.parameters["c_series"]))

    def exhaustive(self):
        """The code of the lowest reading over all 63 x 63 codes, searched inside the simulator."""
        return self._call(self._exhaustive)


def run_blocking(function, *args):
    """await this from a cocotb test: function runs in a bridge thread and may use ModelTarget."""
    from cocotb.task import bridge

    return bridge(function)(*args)


def run_model(test_module, testcase, folder, environment, search_path=()):
    """Build the model in folder and run one cocotb test of test_module there; raise unless it passed."""
    from cocotb_tools.runner import get_results, get_runner

    folder = pathlib.Path(folder)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "model" / name for name in SOURCES], hdl_toplevel=TOP, build_dir=folder,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # the simulator's Python takes its module path from this process's
    for place in (ROOT, ROOT / "model", *search_path):
        if str(place) not in sys.path:
            sys.path.insert(0, str(place))
    results = runner.test(test_module=test_module, testcase=testcase, hdl_toplevel=TOP, build_dir=folder,
                          test_dir=folder, seed=1,
                          extra_env=dict(environment), log_file=folder / "sim.log")
    tests, failed = get_results(results)
    if tests == 0 or failed:
        raise RuntimeError(f"model run {test_module}.{testcase}: {failed} of {tests} cocotb tests failed (see {folder / 'sim.log'})")
