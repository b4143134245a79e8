"""Corner parameters of the model and their JSON form."""

import dataclasses
import functools
import json
import math
import pathlib

import numpy
from scipy.interpolate import PchipInterpolator

BANDS = 8
CODES = 1024
TRIMS = 16
LINES = 16
FINE = 64

# the ctrl lines that each of the 4 MSBs switches on; line 15 is the fine line
SWITCHED = {6: (14,), 7: (12, 13), 8: (8, 9, 10, 11), 9: (0, 1, 2, 3, 4, 5, 6, 7)}


def line_levels(codes, off_v, on_v, fine_v):
    """The 16 ctrl lines' levels at each code, line 0 first, shaped codes.shape + (16,)."""
    codes = numpy.asarray(codes)
    levels = numpy.empty(codes.shape + (LINES,))
    for bit, lines in SWITCHED.items():
        levels[..., list(lines)] = numpy.where((codes >> bit) & 1, on_v, off_v)[..., None]
    levels[..., LINES - 1] = numpy.asarray(fine_v)[codes % FINE]
    return levels


def summed_line_capacitance(codes, curve_v, curve_f, off_v, on_v, fine_v):
    """Sum over the 16 lines of C_line(V_line(code)).

    The curve is interpolated by monotone cubic pieces (PCHIP), which keep a flat or falling
    stretch of the measured points flat or falling, and which follow the varactor's smooth C(V)
    between points much more closely than straight lines do."""
    line = PchipInterpolator(curve_v, curve_f, extrapolate=False)
    return line(line_levels(codes, off_v, on_v, fine_v)).sum(axis=-1)


@dataclasses.dataclass(frozen=True)
class Tuning:
    """The oscillator's frequency at every band and code, composed from measured parts.

        f(band, code) = 1 / (2 pi sqrt(L (C_band + sum over the 16 lines of C_line(V_line(code)))))

    Every ctrl line drives an identical varactor network, whose large-signal capacitance
    against the line's level is the curve (curve_v rising, curve_f, interpolated by PCHIP).
    Lines 0 to 14 sit at off_v or on_v as the code's 4 MSBs switch them, and line 15 at
    fine_v[code % 64]. Every level must lie within the curve, which is never extrapolated.
    The lists are held as tuples, so that a tuning never changes after its tables are made.
    """

    inductance_h: float
    band_capacitance_f: tuple
    curve_v: tuple
    curve_f: tuple
    off_v: float
    on_v: float
    fine_v: tuple

    def __post_init__(self):
        for name in ("inductance_h", "off_v", "on_v"):
            object.__setattr__(self, name, _plain(getattr(self, name), f"tuning {name}"))
        for name in ("band_capacitance_f", "curve_v", "curve_f", "fine_v"):
            value = getattr(self, name)
            if isinstance(value, numpy.ndarray):
                value = value.tolist()
            if not isinstance(value, (list, tuple)):
                raise ValueError(f"tuning {name} must be a list")
            object.__setattr__(self, name, tuple(_plain(item, f"tuning {name}") for item in value))

        if self.inductance_h <= 0:
            raise ValueError("tuning inductance_h must be positive")
        if len(self.band_capacitance_f) != BANDS or min(self.band_capacitance_f) <= 0:
            raise ValueError(f"tuning band_capacitance_f needs {BANDS} positive values, one a band")
        if len(self.curve_v) < 2 or len(self.curve_f) != len(self.curve_v):
            raise ValueError("tuning curve needs two points or more, one capacitance a voltage")
        if any(high <= low for low, high in zip(self.curve_v, self.curve_v[1:])):
            raise ValueError("tuning curve_v must rise")
        if min(self.curve_f) <= 0:
            raise ValueError("tuning curve_f must be positive")
        if len(self.fine_v) != FINE:
            raise ValueError(f"tuning fine_v needs {FINE} levels, one an LSB value")
        outside = [level for level in (self.off_v, self.on_v) + self.fine_v
                   if not self.curve_v[0] <= level <= self.curve_v[-1]]
        if outside:
            raise ValueError(f"tuning level {outside[0]} V lies off the curve ({self.curve_v[0]} to {self.curve_v[-1]} V)")

    def capacitance(self, band, codes):
        lines = summed_line_capacitance(codes, self.curve_v, self.curve_f, self.off_v, self.on_v, self.fine_v)
        return self.band_capacitance_f[band] + lines

    def frequency(self, band, codes):
        return 1.0 / (2.0 * math.pi * numpy.sqrt(self.inductance_h * self.capacitance(band, codes)))

    @functools.cached_property
    def tables(self):
        return numpy.array([self.frequency(band, numpy.arange(CODES)) for band in range(BANDS)])

    def table(self, band):
        return self.tables[band].tolist()

    @classmethod
    def from_figures(cls, found):
        """The tuning from bench model's tuning figures, which hold its fields among others."""
        try:
            return cls(**{field.name: found[field.name] for field in dataclasses.fields(cls)})
        except (KeyError, TypeError) as error:
            raise ValueError(f"tuning figures incomplete or garbled: {error!r}") from error

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(data, dict) or data.keys() != names:
            found = sorted(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"tuning needs exactly the fields {sorted(names)}, not {found}")
        return cls(**data)


@dataclasses.dataclass
class Parameters:
    """What the model needs of one corner, in SI units throughout.

    bands holds, for each of the 8 bands, measured (code, frequency in Hz) pairs at
    temperature_c; the model interpolates linearly in code and clamps at the ends. A band
    that no cold start can settle in may hold code 512 alone, where the band search counts.
    Where the set has a tuning, the frequency at every code comes from it instead.
    replica_error_s is the replica's delay minus the divider path's, one value a trim
    code. flop_offset_s is the lead of the divided edge at which the flop's decision
    flips. The three noise groups are the oscillator's (ISF and tank noise), the
    reference path's (injector and ref_buffer timing jitter) and the output buffer's.
    """

    corner: str
    fref_hz: float
    temperature_c: float
    bands: list
    drift_hz_per_k: float
    drift_hz_per_k2: float
    i16_a: float
    v0_v: float
    rp_ohm: float
    q: float
    divider_delay_s: float
    replica_error_s: list
    flop_offset_s: float
    dac_settle_s: float
    isf_rms: float
    tank_noise_a2_hz: float
    charge_max_c: float
    flicker_corner_hz: float
    reference_jitter_s2_hz: float
    reference_flicker_corner_hz: float
    buffer_jitter_s2_hz: float
    # None where the set's run measured no slope: the model then runs without its amplitude state
    amplitude_slope_hz: float = None
    # None where the run composed no tuning: the band table is interpolated in code instead
    tuning: Tuning = None
    # replica error against temperature, about temperature_c, the same at every trim code
    replica_drift_s_per_k: float = 0.0
    replica_drift_s_per_k2: float = 0.0

    def __post_init__(self):
        if isinstance(self.tuning, dict):
            self.tuning = Tuning.from_dict(self.tuning)
        self.validate()

    # derived figures

    @property
    def fout_hz(self):
        return 16.0 * self.fref_hz

    @property
    def iosc_a(self):
        return self.v0_v / self.rp_ohm

    @property
    def lock_range_hz(self):
        return self.fout_hz / (2.0 * self.q) * self.i16_a / self.iosc_a

    @property
    def centre_angle_rad(self):
        """Where the lock range's midpoint sits, atan(2 Q S / f0); None without a measured slope."""
        if self.amplitude_slope_hz is None:
            return None
        return math.atan(2.0 * self.q * self.amplitude_slope_hz / self.fout_hz)

    @property
    def amplitude_note(self):
        if self.amplitude_slope_hz is None:
            return "no amplitude slope in this set, so the model runs without its amplitude state"
        return f"amplitude slope {self.amplitude_slope_hz / 1e6:+.1f} MHz per unit from bench model"

    def frequency(self, band, code, temperature_c=None):
        """Free-running frequency in Hz: composed from the tuning where the set has one, else
        interpolated in code from the band table; with temperature_c, the drift added."""
        if self.tuning is not None:
            base = float(self.tuning.tables[band][min(max(int(code), 0), CODES - 1)])
        else:
            base = self._interpolated(band, code)
        if temperature_c is None:
            return base
        return base + self.drift_hz(temperature_c)

    def _interpolated(self, band, code):
        points = self.bands[band]
        codes = [point[0] for point in points]
        freqs = [point[1] for point in points]
        code = min(max(code, codes[0]), codes[-1])
        for i in range(1, len(codes)):
            if code <= codes[i]:
                share = (code - codes[i - 1]) / (codes[i] - codes[i - 1])
                return freqs[i - 1] + share * (freqs[i] - freqs[i - 1])
        return freqs[0]

    def drift_hz(self, temperature_c):
        delta = temperature_c - self.temperature_c
        return self.drift_hz_per_k * delta + self.drift_hz_per_k2 * delta * delta

    def replica_drift_s(self, temperature_c):
        delta = temperature_c - self.temperature_c
        return self.replica_drift_s_per_k * delta + self.replica_drift_s_per_k2 * delta * delta

    def frequency_table(self):
        """Every band's 1024 codes at the corner temperature, as plain lists."""
        if self.tuning is not None:
            return [self.tuning.table(band) for band in range(BANDS)]
        codes = numpy.arange(CODES)
        table = []
        for points in self.bands:
            xs = [point[0] for point in points]
            ys = [point[1] for point in points]
            table.append(numpy.interp(codes, xs, ys).tolist())
        return table

    # checks

    def validate(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ValueError("corner must be a non-empty string")
            elif field.name == "bands":
                self._check_bands(value)
            elif field.name == "amplitude_slope_hz":
                if value is not None:
                    _number(value, field.name)
            elif field.name == "tuning":
                if value is not None and not isinstance(value, Tuning):
                    raise ValueError("tuning must be a Tuning, a dict of its fields or None")
            elif field.name == "replica_error_s":
                if not isinstance(value, (list, tuple)) or len(value) != TRIMS:
                    raise ValueError(f"replica_error_s needs {TRIMS} values, one a trim code")
                for item in value:
                    _number(item, field.name)
            else:
                _number(value, field.name)
        positive = ("fref_hz", "i16_a", "v0_v", "rp_ohm", "q", "charge_max_c")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        not_negative = ("divider_delay_s", "dac_settle_s", "isf_rms", "tank_noise_a2_hz",
                        "flicker_corner_hz", "reference_jitter_s2_hz",
                        "reference_flicker_corner_hz", "buffer_jitter_s2_hz")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")

    @staticmethod
    def _check_bands(bands):
        if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
            raise ValueError(f"bands needs {BANDS} bands")
        for band, points in enumerate(bands):
            if not isinstance(points, (list, tuple)) or len(points) < 1:
                raise ValueError(f"band {band} needs at least one (code, Hz) point")
            last = -1
            for point in points:
                if not isinstance(point, (list, tuple)) or len(point) != 2:
                    raise ValueError(f"band {band}: each point is a (code, Hz) pair")
                code, freq = point
                if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
                    raise ValueError(f"band {band}: code {code!r} is not in 0..{CODES - 1}")
                if code <= last:
                    raise ValueError(f"band {band}: codes must rise")
                _number(freq, f"band {band} frequency")
                if freq <= 0:
                    raise ValueError(f"band {band}: frequency must be positive")
                last = code

    # JSON

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        if not isinstance(data, dict):
            raise ValueError("parameters JSON must be an object")
        names = {field.name for field in dataclasses.fields(cls)}
        # sets written before the slope, the tuning or the replica's drift was measured lack them,
        # which means not measured
        missing = names - data.keys() - {"amplitude_slope_hz", "tuning", "replica_drift_s_per_k",
                                          "replica_drift_s_per_k2"}
        extra = data.keys() - names
        if missing:
            raise ValueError(f"parameters JSON lacks {sorted(missing)}")
        if extra:
            raise ValueError(f"parameters JSON has unknown fields {sorted(extra)}")
        data["bands"] = [[list(point) for point in band] if isinstance(band, list) else band
                         for band in data["bands"]] if isinstance(data["bands"], list) else data["bands"]
        return cls(**data)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    # corner sets

    @classmethod
    def typical(cls):
        """Schematic figures at tt.

        Bands: bench osc at tt, run folder build/runs/dac/osc_tt (bands.csv). I16, swing,
        Rp and Q: bench injector at tt and its tank constants (fL 19.1 MHz). Divider delay:
        `make divider` at tt. Replica error: bench replica at tt (+198.4 ps) at the nominal
        trim 8, with the planned 1.5 ps a trim step, because the replica has no trim yet.
        Flop offset: mean of bench flop's 10 mismatch samples. DAC settling: bench dac at
        tt, varactor gates within one LSB.
        """
        return cls(
            corner="tt",
            fref_hz=312.5e6,
            temperature_c=27.0,
            bands=_bands(TT_BANDS),
            drift_hz_per_k=PLAN_DRIFT_HZ_PER_K,
            drift_hz_per_k2=0.0,
            i16_a=0.133e-3,
            v0_v=2 * 0.27,
            rp_ohm=273.0,
            q=8.8,
            divider_delay_s=387.3e-12,
            replica_error_s=_trim_line(198.4e-12),
            flop_offset_s=0.25e-12,
            dac_settle_s=27.0e-9,
            **BUDGET_NOISE,
        )

    @classmethod
    def slow(cls):
        """Schematic figures at the slow corner (ss, 1.425 V, 125 C, 318.75 MHz).

        Bands: bench osc at slow (build/runs/osc/slow/bands.csv), the runs behind the
        range rows. I16 0.085 mA and a swing of 0.207 V a side: bench injector at slow.
        Divider delay from `ILCM_CORNER=slow make divider`, replica error +273.5 ps from
        bench replica at slow, DAC settling 32.1 ns from bench dac at slow.
        """
        return cls(
            corner="slow",
            fref_hz=318.75e6,
            temperature_c=125.0,
            bands=_bands(SLOW_BANDS),
            drift_hz_per_k=PLAN_DRIFT_HZ_PER_K,
            drift_hz_per_k2=0.0,
            i16_a=0.085e-3,
            v0_v=2 * 0.207,
            rp_ohm=273.0,
            q=8.8,
            divider_delay_s=504.8e-12,
            replica_error_s=_trim_line(273.5e-12),
            flop_offset_s=0.25e-12,
            dac_settle_s=32.1e-9,
            **BUDGET_NOISE,
        )

    @classmethod
    def fast(cls):
        """Schematic figures at the fast corner (ff, 1.575 V, -40 C, 306.25 MHz).

        Bands: bench osc at fast (build/runs/osc/fast/bands.csv). I16 0.112 mA and a
        swing of 0.313 V a side: bench injector at fast. Divider delay, replica error
        (+138.9 ps) and DAC settling (22.7 ns) from the same benches at fast.
        """
        return cls(
            corner="fast",
            fref_hz=306.25e6,
            temperature_c=-40.0,
            bands=_bands(FAST_BANDS),
            drift_hz_per_k=PLAN_DRIFT_HZ_PER_K,
            drift_hz_per_k2=0.0,
            i16_a=0.112e-3,
            v0_v=2 * 0.313,
            rp_ohm=273.0,
            q=8.8,
            divider_delay_s=297.1e-12,
            replica_error_s=_trim_line(138.9e-12),
            flop_offset_s=0.25e-12,
            dac_settle_s=22.7e-9,
            **BUDGET_NOISE,
        )

    @classmethod
    def from_figures(cls, figures, flop_offset_s=0.0, buffer_jitter_s2_hz=None):
        """Parameters from the model bench's characterisation of one corner.

        figures is the dict that benches/characterise.py returns. Where the replica has
        no trim yet, every trim code gets the one measured error. Timing-jitter figures
        given as rms are spread white over half the rate of the edges that carry them.
        """
        try:
            return cls._from_figures(figures, flop_offset_s, buffer_jitter_s2_hz)
        except (KeyError, TypeError, IndexError) as error:
            raise ValueError(f"characterisation figures incomplete or garbled: {error!r}") from error

    @classmethod
    def _from_figures(cls, figures, flop_offset_s, buffer_jitter_s2_hz):
        corner = figures["corner"]
        fref = float(corner["fref"])
        temperature = float(corner["temp"])

        bands = figures["bands"]
        table = []
        for band in range(BANDS):
            points = {code: f for code, f in zip(bands["codes"], bands["f_hz"][band]) if f is not None}
            if band == bands.get("curve_band"):
                points.update(zip(bands["curve_codes"], bands["curve_f_hz"]))
            table.append([[int(code), float(points[code])] for code in sorted(points)])

        drift = figures["drift"]
        slope, curvature = _drift_fit(drift["temps_c"], drift["f_hz"], temperature)

        tank = figures["tank"]
        replica = figures["replica"]
        if replica.get("trims"):
            trims = [int(trim) for trim in replica["trims"]]
            errors = [float(error) * 1e-12 for error in replica["error_by_trim_ps"]]
            replica_error = [_interpolate(trim, trims, errors) for trim in range(TRIMS)]
        else:
            replica_error = [float(replica["error_ps"]) * 1e-12] * TRIMS

        replica_slope, replica_curvature = 0.0, 0.0
        if len(figures.get("replica_drift", {}).get("temps_c", ())) >= 2:
            replica_drift = figures["replica_drift"]
            replica_slope, replica_curvature = _drift_fit(
                replica_drift["temps_c"], [float(error) * 1e-12 for error in replica_drift["error_ps"]], temperature)

        isf = figures["isf"]
        noise = figures["noise"]
        charge = float(isf["qmax_c"])
        white = [float(value) for value in noise["white_a2_per_hz"]]
        gamma = [charge * _periodic(phase, isf["phase_rad"], isf["dphi_per_coulomb"])
                 for phase in noise["phase_rad"]]
        mean_white = sum(white) / len(white)
        isf_rms = math.sqrt(sum(g * g * w for g, w in zip(gamma, white)) / len(white) / mean_white)
        reference_jitter = (float(noise["ref_jitter_fs"]) * 1e-15) ** 2 / (fref / 2.0)
        if buffer_jitter_s2_hz is None:
            buffer_fs = noise.get("buffer_jitter_fs")
            if buffer_fs is None:
                raise ValueError("no output buffer jitter in the figures and none given")
            buffer_jitter_s2_hz = (float(buffer_fs) * 1e-15) ** 2 / (8.0 * fref)

        amplitude_slope = figures.get("slope", {}).get("amplitude_slope_mhz")
        return cls(
            amplitude_slope_hz=None if amplitude_slope is None else float(amplitude_slope) * 1e6,
            tuning=Tuning.from_figures(figures["tuning"]) if "tuning" in figures else None,
            corner=str(corner["name"]),
            fref_hz=fref,
            temperature_c=temperature,
            bands=table,
            drift_hz_per_k=slope,
            drift_hz_per_k2=curvature,
            i16_a=float(figures["injector"]["i16_ma"]) * 1e-3,
            v0_v=2.0 * float(tank["v0_v"]),
            rp_ohm=float(tank["rp_ohm"]),
            q=float(tank["q"]),
            divider_delay_s=float(figures["divider"]["delay_ps"]) * 1e-12,
            replica_error_s=replica_error,
            replica_drift_s_per_k=replica_slope,
            replica_drift_s_per_k2=replica_curvature,
            flop_offset_s=flop_offset_s,
            dac_settle_s=float(figures["dac"]["gate_settle_ns"]) * 1e-9,
            isf_rms=isf_rms,
            tank_noise_a2_hz=mean_white,
            charge_max_c=charge,
            flicker_corner_hz=_flicker_corner(noise.get("l_vco_dbc")),
            reference_jitter_s2_hz=reference_jitter,
            reference_flicker_corner_hz=0.0,
            buffer_jitter_s2_hz=buffer_jitter_s2_hz,
        )

    @classmethod
    def corner_set(cls, name):
        sets = {"tt": cls.typical, "slow": cls.slow, "fast": cls.fast}
        if name not in sets:
            raise ValueError(f"no parameter set for corner {name!r}")
        return sets[name]()


def load_corner_sets(path, names=("tt", "slow", "fast")):
    """The named sets of a case file written by scripts/logic_corners.py from runs of bench model."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not str(data.get("source", "")).startswith("generated by scripts/logic_corners.py"):
        raise ValueError(f"{path} was not written by scripts/logic_corners.py")
    sets, runs = data.get("sets"), data.get("runs")
    if not isinstance(sets, dict) or not isinstance(runs, dict):
        raise ValueError(f"{path} has no sets or runs")
    loaded = {}
    for name in names:
        if name not in sets or name not in runs:
            raise ValueError(f"{path} has no {name} set with its run")
        loaded[name] = Parameters.from_json(json.dumps(sets[name]))
        if loaded[name].corner != name:
            raise ValueError(f"{path}: the {name} set holds corner {loaded[name].corner}")
    return loaded


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")


def _plain(value, name):
    if isinstance(value, numpy.generic) and not isinstance(value, numpy.bool_):
        value = value.item()
    _number(value, name)
    return float(value)


def _drift_fit(temperatures, frequencies, reference):
    """Linear, or quadratic where three distinct temperatures allow, about reference."""
    pairs = sorted({float(t): float(f) for t, f in zip(temperatures, frequencies)}.items())
    if len(pairs) < 2:
        raise ValueError("drift needs at least two temperatures")
    x = [t - reference for t, _ in pairs]
    y = [f for _, f in pairs]
    if len(pairs) == 2:
        return (y[1] - y[0]) / (x[1] - x[0]), 0.0
    curvature, slope, _ = numpy.polyfit(x, y, 2)
    return float(slope), float(curvature)


def _interpolate(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            return ys[i - 1] + (x - xs[i - 1]) / (xs[i] - xs[i - 1]) * (ys[i] - ys[i - 1])
    return ys[-1]


def _periodic(phase, phases, values):
    return float(numpy.interp(phase % (2 * math.pi), numpy.asarray(phases) % (2 * math.pi),
                              values, period=2 * math.pi))


def _flicker_corner(levels):
    """1/f^3 corner from the oscillator's noise at 10 kHz and 1 MHz (dBc/Hz)."""
    if not levels:
        return 0.0
    low = 10 ** (float(levels["1e4"]) / 10) * 1e8
    high = 10 ** (float(levels["1e6"]) / 10) * 1e12
    ratio = low / high
    if ratio <= 1.0:
        return 0.0
    if ratio >= 100.0:
        raise ValueError("oscillator noise falls faster than 1/f^3 between 10 kHz and 1 MHz")
    return (ratio - 1.0) / (1e-4 - ratio * 1e-6)


def _bands(table):
    return [[[code, ghz * 1e9] for code, ghz in band] for band in table]


def _trim_line(error_at_nominal, step=1.5e-12):
    # trim 0 is the shortest replica delay
    return [error_at_nominal + (trim - 8) * step for trim in range(TRIMS)]


# No drift run exists yet: the plan's estimate of 60 MHz over -40 to 125 C, taken as
# falling with temperature.
PLAN_DRIFT_HZ_PER_K = -60e6 / 165.0

# No noise run exists yet. These densities give the plan's jitter budget at fL 19 MHz
# (oscillator 0.1 ps, reference path 0.4 ps, output buffer 0.3 ps): an ISF of 1/sqrt(2)
# and the charge swing of 1 nH tuned to 5 GHz at 0.54 V, with the tank noise solved for
# 0.1 ps. They are placeholders, not estimates of the circuit.
BUDGET_NOISE = {
    "isf_rms": 0.7071,
    "tank_noise_a2_hz": 3.27e-21,
    "charge_max_c": 0.547e-12,
    "flicker_corner_hz": 0.0,
    "reference_jitter_s2_hz": 6.09e-33,
    "reference_flicker_corner_hz": 0.0,
    "buffer_jitter_s2_hz": 9.0e-34,
}

# band tables, (code, GHz)
TT_BANDS = [
    [(0, 5.43187), (1023, 5.08109)],
    [(0, 5.33278), (1023, 5.00057)],
    [(0, 5.23925), (1023, 4.92405)],
    [(0, 5.15070), (480, 5.00580), (512, 4.99405), (544, 4.98709), (1023, 4.85120)],
    [(0, 5.06687), (1023, 4.78180)],
    [(0, 4.98716), (1023, 4.71547)],
    [(0, 4.91140), (1023, 4.65216)],
    [(0, 4.83927), (1023, 4.59182)],
]

SLOW_BANDS = [
    [(0, 5.22437), (1023, 4.90748)],
    [(0, 5.12633), (480, 4.98132), (512, 4.96956), (544, 4.96259), (1023, 4.82668)],
    [(0, 5.03391), (1023, 4.75007)],
    [(0, 4.94656), (1023, 4.67753)],
    [(0, 4.86418), (1023, 4.60925)],
    [(0, 4.78619), (1023, 4.54459)],
    [(0, 4.71257), (1023, 4.48377)],
    [(0, 4.64305), (1023, 4.42614)],
]

FAST_BANDS = [
    [(0, 5.65718), (1023, 5.27682)],
    [(0, 5.55935), (1023, 5.19829)],
    [(0, 5.46683), (1023, 5.12351)],
    [(0, 5.37899), (1023, 5.05207)],
    [(0, 5.29577), (1023, 4.98395)],
    [(0, 5.21637), (1023, 4.91857)],
    [(0, 5.14080), (480, 5.00163), (512, 4.99214), (544, 4.98385), (1023, 4.85602)],
    [(0, 5.06859), (1023, 4.79600)],
]
