"""Return loss of the output and of the reference input, for the whole-circuit bench

Both come from a small-signal analysis at the operating point, so the oscillator is not running. ngspice linearises the
circuit at its balanced DC solution, with the pair, the doubler and the buffer at their quiescent currents. When locked,
the buffer carries the 28 to 30 GHz swing and the doubler switches with the 0.3 V reference, and their mean bias and
gain shift with it. The figures are therefore the match of the biased, quiet circuit, and the large-signal match can
differ by the change of those small-signal parameters over the cycle.
"""

import math

import numpy as np

import runs
from measure import waveform

# Bands: output into 50 ohm, reference from 100 ohm differential
OUT_BAND = (28e9, 30e9)
REF_BAND = (7.0e9, 7.5e9)
OUT_IMPEDANCE = 50.0
REF_IMPEDANCE = 100.0
POINTS = 21
# The code sets only the tank, which the output and the reference reach through the buffer and the doubler
MIDDLE_CODE = 32
EMF = 2.0


def reflection(port_voltage, emf=EMF):
    """Reflection coefficient at a port driven by emf through its reference impedance.

    The port voltage is emf Z / (Z + R), so 2 V / emf - 1 is (Z - R) / (Z + R)."""
    return 2 * np.asarray(port_voltage) / emf - 1


def port_voltage(impedance, reference, emf=EMF):
    """Voltage across a load driven by emf through the reference impedance; an infinite load is an open."""
    impedance = np.asarray(impedance, dtype=complex)
    open_port = np.isinf(impedance.real)
    safe = np.where(open_port, 0, impedance)
    return np.where(open_port, emf, emf * safe / (safe + reference))


def return_loss_db(gamma):
    """Return loss in dB, positive; a perfect match gives infinity."""
    magnitude = np.abs(np.asarray(gamma))
    if np.any(~np.isfinite(magnitude)):
        raise ValueError("a reflection coefficient is not finite")
    with np.errstate(divide="ignore"):
        return -20 * np.log10(magnitude)


def worst_in_band(frequency, loss, band):
    """(smallest return loss, its frequency) over the band, both ends included."""
    frequency, loss = np.asarray(frequency), np.asarray(loss)
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise ValueError(f"no point between {low / 1e9:g} and {high / 1e9:g} GHz")
    if np.any(np.isnan(loss[inside])):
        raise ValueError("a return loss in the band is not a number")
    index = np.flatnonzero(inside)[np.argmin(loss[inside])]
    return float(loss[index]), float(frequency[index])


def with_ports(lines):
    """The bench's sources with the output's load and the reference's sources made into small-signal ports."""
    changed = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name == "rload":
            changed += ["* output port: 2 V through 50 ohm, off until its sweep", "vport out_source 0 dc 0 ac 0",
                        "rport out_source out 50"]
        elif name == "vref_p":
            changed.append("vref_p ref_source_p 0 dc 0 ac 0")
        elif name == "vref_n":
            changed.append("vref_n ref_source_n 0 dc 0 ac 0 180")
        else:
            changed.append(line)
    for name in ("rload", "vref_p", "vref_n"):
        if not any(line.split()[:1] == [name] for line in lines):
            raise SystemExit(f"the bench's sources have no {name}, so the ports can't be placed")
    return changed


def measure(here):
    """{port: (smallest return loss in dB, its frequency)} over each port's band, with the curves in return_loss.txt."""
    runs.progress(f"return loss at {here.name}, code {MIDDLE_CODE}, small-signal at the operating point")
    # Start each operating point with gmin stepping, since the plain Newton start fails on this circuit
    body = with_ports(runs.sources(here, MIDDLE_CODE)) + [".option noopiter"]
    control = ["set wr_singlescale", "set wr_vecnames",
               # Drive the output alone
               f"alter @vport[acmag] = {EMF}",
               f"ac lin {POINTS} {OUT_BAND[0]} {OUT_BAND[1]}",
               "let out_re = real(v(out))", "let out_im = imag(v(out))", "wrdata out_port.txt out_re out_im",
               # Drive the reference alone, its halves in antiphase
               "alter @vport[acmag] = 0", f"alter @vref_p[acmag] = {EMF / 2}", f"alter @vref_n[acmag] = {EMF / 2}",
               f"ac lin {POINTS} {REF_BAND[0]} {REF_BAND[1]}",
               "let ref_re = real(v(ref_p) - v(ref_n))", "let ref_im = imag(v(ref_p) - v(ref_n))",
               "wrdata ref_port.txt ref_re ref_im"]
    folder, _ = runs.run(here, "return_loss", runs.deck(here, "return loss of the output and the reference", body, control))

    curves = {}
    for port, file in (("out", "out_port.txt"), ("ref", "ref_port.txt")):
        data = waveform.read(folder / file, [f"{port}_re", f"{port}_im"], scale="frequency")
        gamma = reflection(data[f"{port}_re"] + 1j * data[f"{port}_im"])
        curves[port] = (data["frequency"], gamma, return_loss_db(gamma))

    # Write the curves for a plot
    lines = ["# port frequency_ghz return_loss_db gamma_re gamma_im"]
    for port, (frequency, gamma, loss) in curves.items():
        lines += [f"{port} {f / 1e9:.4f} {rl:.4f} {g.real:.6f} {g.imag:.6f}" for f, g, rl in zip(frequency, gamma, loss)]
    (here.folder / "return_loss.txt").write_text("\n".join(lines) + "\n")

    worst = {}
    for port, band in (("out", OUT_BAND), ("ref", REF_BAND)):
        frequency, _, loss = curves[port]
        worst[port] = worst_in_band(frequency, loss, band)
        if not math.isfinite(worst[port][0]):
            raise SystemExit(f"the {port} port shows no reflection at all, which a real circuit does not give")
        runs.progress(f"{port}: worst {worst[port][0]:.2f} dB at {worst[port][1] / 1e9:.3f} GHz")
    return worst
