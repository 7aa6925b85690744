import dataclasses
import math

from . import stack as stacks

C0 = 299792458.0
MU0 = 4e-7 * math.pi
EPS0 = 1 / (MU0 * C0**2)
ETA0 = MU0 * C0

RESISTANCE_FREQUENCY = 40e9
PASSBAND_FREQUENCY = 10e9
LADDER_FREQUENCY = 100e9
SECTIONS_PER_WAVELENGTH = 20

# validity of the closed forms, as ratios to the oxide height
WIDTH_RATIO = (0.1, 3.0)
THICKNESS_RATIO_MAX = 0.5


class LineModelError(ValueError):
    pass


def air_impedance(u):
    """Hammerstad and Jensen's Z01 of a zero-thickness strip of width ratio u = w/h in air."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u**2))


def slab_permittivity(u, permittivity):
    """Hammerstad and Jensen's effective permittivity of a zero-thickness strip on a slab with air above."""
    a = 1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)


def thickness_widths(u, t, permittivity):
    """Hammerstad and Jensen's width ratios corrected for a strip of thickness ratio t = t/h, in air and on the slab."""
    if t == 0:
        return u, u
    coth = 1 / math.tanh(math.sqrt(6.517 * u))
    air = t / math.pi * math.log(1 + 4 * math.e / (t * coth**2))
    slab = air * (1 + 1 / math.cosh(math.sqrt(permittivity - 1))) / 2
    return u + air, u + slab


def air_inductance(width, thickness, height):
    """L' of the strip in air in H/m, lengths in m."""
    u1, _ = thickness_widths(width / height, thickness / height, 1.0)
    return air_impedance(u1) / C0


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


@dataclasses.dataclass(frozen=True)
class Line:
    """A TopMetal2 microstrip over the Metal1 ground, per unit length, from the kit's stack."""

    width: float
    stack: stacks.Stack
    frequency: float = RESISTANCE_FREQUENCY

    def __post_init__(self):
        if not isinstance(self.width, (int, float)) or isinstance(self.width, bool) or not math.isfinite(self.width):
            raise LineModelError(f"width must be a number in um, not {self.width!r}")
        low, high = WIDTH_RATIO
        ratio = self.width / self.stack.height
        if not low <= ratio <= high:
            raise LineModelError(f"width {self.width:g} um is w/h = {ratio:.3f}, outside the model's range {low:g} to {high:g}"
                                 f" (h = {self.stack.height:g} um, so {low * self.stack.height:.3g} to {high * self.stack.height:.3g} um)")
        thickness = self.stack.strip_thickness / self.stack.height
        if thickness > THICKNESS_RATIO_MAX:
            raise LineModelError(f"strip thickness ratio t/h = {thickness:.3f} is above the model's {THICKNESS_RATIO_MAX:g}")
        if not self.frequency > 0:
            raise LineModelError(f"frequency must be positive, not {self.frequency!r}")

    @property
    def u(self):
        return self.width / self.stack.height

    @property
    def t(self):
        return self.stack.strip_thickness / self.stack.height

    def slab(self):
        """Effective permittivity of the same strip on an oxide slab with air above (Hammerstad and Jensen, with thickness)."""
        u1, ur = thickness_widths(self.u, self.t, self.stack.permittivity)
        return slab_permittivity(ur, self.stack.permittivity) * (air_impedance(u1) / air_impedance(ur)) ** 2

    def permittivity(self):
        """Effective permittivity of the strip with oxide to its top and the cover above.

        The slab value moves towards each layer's permittivity with the weight exp(-2 z / h) of the embedded
        microstrip, z being measured from the strip's bottom face; the top layer is taken as unbounded.
        """
        slab = self.slab()
        filling = (slab - 1) / (self.stack.permittivity - 1)
        layers = (self.stack.beside,) + tuple(self.stack.cover)
        bottom, total = 0.0, slab
        for index, layer in enumerate(layers):
            top = math.inf if index == len(layers) - 1 else bottom + layer.thickness
            weight = math.exp(-2 * bottom / self.stack.height) - math.exp(-2 * top / self.stack.height)
            total += (1 - filling) * (layer.permittivity - 1) * weight
            bottom = top
        return total

    def inductance(self):
        """L' in H/m."""
        metre = 1e-6
        return air_inductance(self.width * metre, self.stack.strip_thickness * metre, self.stack.height * metre)

    def capacitance(self):
        """C' in F/m."""
        return self.permittivity() / (C0**2 * self.inductance())

    def impedance(self):
        return math.sqrt(self.inductance() / self.capacitance())

    def delay(self):
        """Delay in s/m."""
        return math.sqrt(self.inductance() * self.capacitance())

    def resistances(self, frequency=None):
        """R' of the strip and of the ground return in ohm/m: Wheeler's incremental inductance on each surface.

        The strip's part never falls below its DC value, and a conductor thinner than its skin depth keeps its
        sheet resistance.
        """
        frequency = frequency or self.frequency
        metre = 1e-6
        width, thickness, height = (value * metre for value in (self.width, self.stack.strip_thickness, self.stack.height))
        step = 1e-4 * height

        def partial(index):
            values = [width, thickness, height]
            values[index] += step
            upper = air_inductance(*values)
            values[index] -= 2 * step
            return (upper - air_inductance(*values)) / (2 * step)

        d_width, d_thickness, d_height = partial(0), partial(1), partial(2)
        strip_surface = max(self.stack.resistivity / skin_depth(self.stack.resistivity, frequency),
                            self.stack.strip_sheet_resistance)
        ground_surface = max(self.stack.ground_resistivity / skin_depth(self.stack.ground_resistivity, frequency),
                             self.stack.ground_sheet_resistance)

        # the strip's faces recede: w and t shrink on both sides, and the bottom face moves away from the ground
        strip = strip_surface / MU0 * (d_height - 2 * d_width - 2 * d_thickness)
        strip = max(strip, self.stack.strip_sheet_resistance / (self.width * metre))
        ground = ground_surface / MU0 * d_height
        return strip, ground

    def resistance(self, frequency=None):
        """R' in ohm/m."""
        return sum(self.resistances(frequency))

    def dc_resistance(self):
        """R' at DC in ohm/m: the strip's rho/(w t). The return spreads over the ground, which the model takes as
        unbounded, so it adds nothing."""
        return self.stack.strip_sheet_resistance / (self.width * 1e-6)

    def skin_branch(self):
        """Rp and Lp per metre of the parallel branch that, in series with the DC resistance, gives R' at the passband
        point and at the resistance frequency, and the inductance per metre it adds there."""
        low, high = PASSBAND_FREQUENCY, self.frequency
        dc = self.dc_resistance()
        rise = self.resistance(high) - dc
        ratio = rise / (self.resistance(low) - dc)
        step = (high / low) ** 2
        if not 1 < ratio < step:
            raise LineModelError(f"R' rises by {ratio:.3f} times from {low / 1e9:g} GHz to {high / 1e9:g} GHz, "
                                 f"which one parallel R and L cannot follow (1 to {step:g})")

        # x is the resistance frequency over the branch's corner
        x2 = (step - ratio) / (ratio - 1)
        resistance = rise * (1 + x2) / x2
        corner = high / math.sqrt(x2)
        inductance = resistance / (2 * math.pi * corner)
        added = resistance * math.sqrt(x2) / (1 + x2) / (2 * math.pi * high)
        return resistance, inductance, added

    def series_impedance(self, frequency):
        """Series impedance per metre of the ladder's form at a frequency."""
        resistance, inductance, added = self.skin_branch()
        omega = 2j * math.pi * frequency
        branch = resistance * omega * inductance / (resistance + omega * inductance)
        return self.dc_resistance() + branch + omega * (self.inductance() - added)

    def wavelength(self, frequency):
        return C0 / (frequency * math.sqrt(self.permittivity()))

    def sections(self, length):
        """Number of ladder sections for a length in um: none longer than a twentieth of a wavelength at 100 GHz."""
        longest = self.wavelength(LADDER_FREQUENCY) / SECTIONS_PER_WAVELENGTH / 1e-6
        return max(1, math.ceil(length / longest - 1e-9))

    def table(self):
        return {
            "width_um": self.width,
            "z0_ohm": self.impedance(),
            "permittivity": self.permittivity(),
            "slab_permittivity": self.slab(),
            "r_dc_ohm_per_mm": self.dc_resistance() * 1e-3,
            "r_passband_ohm_per_mm": self.resistance(PASSBAND_FREQUENCY) * 1e-3,
            "r_ohm_per_mm": self.resistance() * 1e-3,
            "l_ph_per_um": self.inductance() * 1e6,
            "c_ff_per_um": self.capacitance() * 1e9,
            "delay_ps_per_mm": self.delay() * 1e9,
        }


def line(width, stack=None, frequency=RESISTANCE_FREQUENCY):
    return Line(float(width), stack or stacks.read(), frequency)


def ladder_name(width, length):
    """Subcircuit name of a line, as a schematic's line symbol gives it in its model attribute (tl_w4_l300)."""
    return f"tl_w{width:g}_l{length:g}".replace(".", "p")


def ladder(name, model, length):
    """A SPICE subcircuit of the line as N pi sections between p1 and p2, its ground tied to the global ground."""
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not length > 0 or not math.isfinite(length):
        raise LineModelError(f"{name}: length must be a positive number of um, not {length!r}")
    count = model.sections(length)
    section = length * 1e-6 / count
    skin, skin_inductance, added = (value * section for value in model.skin_branch())
    resistance, inductance = model.dc_resistance() * section, model.inductance() * section - added
    capacitance = model.capacitance() * section
    lines = [
        f"* {name}: TopMetal2 line {model.width:g} um wide, {length:g} um long, {count} sections",
        f"* z0 {model.impedance():.2f} ohm, effective permittivity {model.permittivity():.3f}, r exact at dc, "
        f"{PASSBAND_FREQUENCY / 1e9:g} GHz and {model.frequency / 1e9:g} GHz",
        f".subckt {name} p1 p2",
    ]
    node = "p1"
    for index in range(1, count + 1):
        after = "p2" if index == count else f"n{index}"
        lines += [
            f"C{index}a {node} 0 {capacitance / 2:.6e}",
            f"R{index} {node} m{index} {resistance:.6e}",
            f"Rs{index} m{index} k{index} {skin:.6e}",
            f"Ls{index} m{index} k{index} {skin_inductance:.6e}",
            f"L{index} k{index} {after} {inductance:.6e}",
            f"C{index}b {after} 0 {capacitance / 2:.6e}",
        ]
        node = after
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cutoff(inductance, capacitance):
    """Cut-off frequency in Hz of a lumped line section of series L and shunt C."""
    return 1 / (math.pi * math.sqrt(inductance * capacitance))


def attenuation_per_section(inductance, capacitance, resistance):
    """Output-line attenuation in Np per section with a shunt r' (InP DHBT distributed amplifiers paper, section III)."""
    return 0.5 * math.sqrt(inductance / capacitance) / resistance
