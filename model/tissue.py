"""Cole tissue model of the spectroscopy sweep and the reconstruction of its impedance."""
import cmath
import math
from dataclasses import dataclass
from pathlib import Path

from measure.waves import MeasureError

# Tetrapolar probe: V = rho * I / (2 pi r), from the thesis "Design of an
# instrumentation amplifier in CMOS technology for the application of electrical
# bioimpedance spectroscopy", section 4.1.1 (Analysis of the input stage, noise and
# dynamic ranges), equation 61, with its electrode spacing.
SPACING_M = 1.5e-3
GEOMETRY_PER_M = 1 / (2 * math.pi * SPACING_M)

# The thesis's own 10 uA puts 24.6 mV peak on the inputs at 1 kHz on healthy tissue,
# where the transistors are past -28 dBc. Half of it keeps the peak under the largest
# input for -40 dBc.
EXCITATION_A = 5e-6

# The largest input for -40 dBc THD is read from the datasheet's generated table,
# the ds thd runs at each corner that it lists, with and without a common-mode tone.
DATASHEET = Path(__file__).resolve().parents[1] / "doc" / "datasheet.md"
LARGEST_ROW = "Largest input peak at 100 kHz for −40 dBc THD, "
SAME_WITH_TONE_ROW = "The same with a 50 mV common-mode tone, "

NOMINAL_GAIN = 50.0
CALIBRATION_OHM = 1000.0


@dataclass(frozen=True)
class Cole:
    name: str
    rho_zero: float      # ohm m, low-frequency resistivity
    rho_infinity: float  # ohm m, high-frequency resistivity
    f_c: float           # Hz, characteristic frequency
    alpha: float         # dispersion exponent, 0 to 1
    sources: dict        # where each value comes from

    def impedance(self, frequency):
        """Transfer impedance (ohm) between the sensing electrodes."""
        zero, infinity = self.rho_zero * GEOMETRY_PER_M, self.rho_infinity * GEOMETRY_PER_M
        return infinity + (zero - infinity) / (1 + (1j * frequency / self.f_c) ** self.alpha)


# The thesis quotes its two resistivities from Olarte et al., "Electrical impedance
# spectroscopy in invasive cancer of the uterine cervix in women of Caldas (Colombia),
# 2008-2009" (in Spanish), which was not read here.
THESIS = "thesis, section 4.1.1, quoting Olarte et al."
ASSUMED = "assumption, not taken from a document"

# The thesis gives only the two extreme resistivities, so the other Cole values are
# assumptions, chosen to put the dispersion below 1 MHz and the neoplastic one higher.
HEALTHY = Cole("healthy", 24.31, 5.0, 20e3, 0.7, {
    "rho_zero": THESIS + ": mean resistivity of healthy tissue at low frequency",
    "rho_infinity": ASSUMED, "f_c": ASSUMED, "alpha": ASSUMED})
NEOPLASTIC = Cole("neoplastic", 5.0, 1.41, 200e3, 0.7, {
    "rho_zero": ASSUMED,
    "rho_infinity": THESIS + ": mean resistivity of invasive carcinoma at high frequency",
    "f_c": ASSUMED, "alpha": ASSUMED})
TISSUES = (HEALTHY, NEOPLASTIC)


def series_equivalent(impedance, frequency):
    """Series R and C (ohm, F) with exactly this impedance at this frequency."""
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance.real <= 0:
        raise MeasureError(f"impedance {impedance} has no positive resistance")
    if impedance.imag >= 0:
        raise MeasureError(f"impedance {impedance} is not capacitive")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def reconstruct(output, current=EXCITATION_A, gain=NOMINAL_GAIN):
    """Impedance from the differential output with a given path gain."""
    if current == 0 or gain == 0 or output == 0:
        raise MeasureError("a zero output, current or gain")
    return output / (gain * current)


def calibrated(output, calibration_output, resistance=CALIBRATION_OHM):
    """Impedance from the output, against a known resistor measured through the same path."""
    if calibration_output == 0 or output == 0:
        raise MeasureError("a zero output in the calibration")
    return resistance * output / calibration_output


def demodulated(reading, calibration_reading, resistance=CALIBRATION_OHM):
    """Impedance from the (I, Q) reading of a load and that of the calibration resistor.

    I - jQ is the output tone's amplitude and phase against the excitation, so the
    ratio of the two cancels the path's own gain and phase.
    """
    load, reference = complex(reading[0], -reading[1]), complex(calibration_reading[0], -calibration_reading[1])
    if not all(math.isfinite(value) for value in (*reading, *calibration_reading)):
        raise MeasureError("an I or Q reading is not finite")
    if reference == 0 or load == 0:
        raise MeasureError("a zero I and Q reading")
    return resistance * load / reference


def errors(measured, true):
    """Magnitude error (percent) and phase error (degrees) of a reconstruction."""
    if true == 0:
        raise MeasureError("a true impedance of zero")
    ratio = measured / true
    return 100 * (abs(ratio) - 1), math.degrees(cmath.phase(ratio))


def largest_inputs(text):
    """Largest input peak (V) for -40 dBc of every run in the datasheet's table, by its label."""
    found, corner = {}, None
    for line in text.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 3:
            corner = None
            continue
        if cells[0].startswith(LARGEST_ROW):
            corner = cells[0][len(LARGEST_ROW):]
            label = f"{corner}, no common-mode tone"
        elif cells[0].startswith(SAME_WITH_TONE_ROW) and corner == cells[0][len(SAME_WITH_TONE_ROW):]:
            label = f"{corner}, 50 mV common-mode tone"
        else:
            corner = None
            continue
        if cells[2] != "mV":
            raise MeasureError(f"the datasheet gives the largest input at {label} in {cells[2]!r}, not mV")
        try:
            value = float(cells[1].replace("−", "-")) * 1e-3
        except ValueError:
            raise MeasureError(f"the datasheet's largest input at {label} is {cells[1]!r}") from None
        if not 0 < value < 1:
            raise MeasureError(f"the datasheet's largest input at {label} is {value:g} V")
        found[label] = value
    if not found:
        raise MeasureError("the datasheet gives no largest input for -40 dBc")
    return found


def worst_largest_input(path=DATASHEET):
    """The smallest of the datasheet's largest inputs, as (volts, label)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"no datasheet to take the largest input from ({error})") from None
    found = largest_inputs(text)
    label = min(found, key=found.get)
    return found[label], label


def peak_input(frequencies, current=EXCITATION_A):
    """Largest peak voltage (V) between the sensing electrodes over the loads and frequencies."""
    tissues = max(abs(cole.impedance(frequency)) for cole in TISSUES for frequency in frequencies)
    return max(tissues, CALIBRATION_OHM) * current


def check_level(peak, largest, label):
    """Refuse a sweep whose inputs go past the largest input for -40 dBc."""
    if not peak <= largest:
        raise MeasureError(f"the tissue puts {peak * 1e3:.2f} mV peak on the inputs, above the largest input for "
                           f"-40 dBc THD of {largest * 1e3:.2f} mV (ds thd, {label}): lower the excitation")
