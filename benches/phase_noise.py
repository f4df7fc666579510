"""Output phase noise at 1 MHz over the reference's, an estimate on the model from .noise of the doubler

ngspice has no periodic noise analysis, so this is an estimate. The injection-locked tank follows the injection's phase
within its lock range and filters its own noise beyond it, as the linearised Adler equation gives:

    S_tank(f) = S_injection(f) |H(f)|^2 + S_free(f) |1 - H(f)|^2,    H(f) = 1 / (1 + j f / f_lock)

with f_lock the lock half-range at the tank. The injection carries twice the reference's phase, four times its phase
noise, and the doubler's own output noise, from a .noise run of the doubler at its quiescent point (the quad balanced,
so the noise of the switching quad is not cyclostationary here). The free-running tank noise is Leeson's, with the tank's
loss noise doubled for the pair. The push-push output doubles the tank's phase again. The buffer's added noise is left
out. Phase noise is the one-sided S_phi; additive noise N (A^2/Hz) on a carrier of amplitude I gives S_phi = 2 N / I^2.
"""

import math
import os
import sys

import model_parameters
import runs
from measure import ngspice

OFFSET_HZ = 1e6
# A low-noise 7 GHz reference; the figure grows as the reference gets cleaner, so the bench also prints the reference
# phase noise at which the excess would reach 13 dB.
REFERENCE_DBC_HZ = -140.0
LIMIT_DB = 13.0
BOLTZMANN = 1.380649e-23
# Pair noise taken equal to the tank's loss noise
PAIR_FACTOR = 2.0
SENSE_OHMS = 5.0


def s_phi_from_dbc(dbc_hz):
    """One-sided phase noise S_phi from L(f) in dBc/Hz."""
    return 2 * 10 ** (dbc_hz / 10)


def dbc_from_s_phi(s_phi):
    if s_phi <= 0:
        raise ValueError("no phase noise")
    return 10 * math.log10(s_phi / 2)


def additive_s_phi(noise_a2_hz, carrier_a):
    """S_phi of a carrier of this amplitude with additive white noise of this one-sided density."""
    if carrier_a <= 0 or noise_a2_hz < 0:
        raise ValueError("additive noise needs a positive carrier and a non-negative density")
    return 2 * noise_a2_hz / carrier_a ** 2


def leeson_s_phi(noise_a2_hz, oscillator_a, tank_hz, tank_q, offset_hz):
    """S_phi of a free-running LC oscillator from the noise current into its tank."""
    return additive_s_phi(noise_a2_hz, oscillator_a) * (tank_hz / (2 * tank_q * offset_hz)) ** 2


def locked_s_phi(injection, free, lock_half_range_hz, offset_hz):
    """Tank phase noise locked to an injection: low-pass of the injection, high-pass of the free-running noise."""
    x = (offset_hz / lock_half_range_hz) ** 2
    return injection / (1 + x) + free * x / (1 + x)


def excess(reference, doubler, free, lock_half_range_hz, offset_hz):
    """Output S_phi over the reference's, in dB, with the reference, the doubler's and the free tank's S_phi."""
    tank = locked_s_phi(4 * reference + doubler, free, lock_half_range_hz, offset_hz)
    return 10 * math.log10(4 * tank / reference)


def reference_at_limit(doubler, free, lock_half_range_hz, offset_hz, limit_db=LIMIT_DB):
    """The reference S_phi at which the excess reaches the limit; the excess falls as the reference gets noisier."""
    x = (offset_hz / lock_half_range_hz) ** 2
    added = 4 * (doubler / (1 + x) + free * x / (1 + x))
    margin = 10 ** (limit_db / 10) - 16 / (1 + x)
    if margin <= 0:
        raise ValueError("even a noiseless doubler and tank exceed the limit")
    return added / margin


def doubler_noise(here, reference_hz):
    """One-sided density (A^2/Hz) of the doubler's circulating output current at twice the reference, with the tank
    held at vcc by noiseless resistors and the reference source at rest."""
    body = [f"vcc vcc 0 {here.vdd}", "iib vcc ib_dbl 100u", "rib vcc ib_dbl 100k",
            "vref_p ref_source_p 0 dc 0 ac 1", "vref_n ref_source_n 0 0",
            "rref_p ref_source_p ref_p 50", "rref_n ref_source_n ref_n 50",
            "xdbl ref_p ref_n tank_p tank_n ib_dbl vcc 0 doubler",
            f"rsense_p tank_p vcc {SENSE_OHMS} noisy=0", f"rsense_n tank_n vcc {SENSE_OHMS} noisy=0"]
    control = [f"noise v(tank_p, tank_n) vref_p lin 1 {2 * reference_hz} {2 * reference_hz}",
               "let density = onoise_spectrum", "echo \"doubler_onoise = $&density\""]
    text = "\n".join([f"* doubler output noise at {2 * reference_hz / 1e9:g} GHz", f'.include "{here.header}"',
                      f'.include "{here.netlist}"', runs.OPTIONS, *body, ".control", *control, ".endc", ".end", ""])
    _, log = runs.run(here, "doubler_noise", text)
    (volts,) = ngspice.need(ngspice.values(log), "doubler_onoise")
    # The circulating current flows through both sense resistors in series
    return (volts / (2 * SENSE_OHMS)) ** 2


def temperature_k():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_TEMP is not set: run this bench through signoff") from None


def main():
    here = runs.corner()
    kelvin = temperature_k()
    runs.progress(f"phase_noise at {here.name}: block runs of the model's parameters and the doubler's noise")
    (values, figures), density = runs.side_by_side(lambda function, *arguments: function(*arguments),
                                                   [(model_parameters.parameters, here),
                                                    (doubler_noise, here, model_parameters.MIDDLE_REFERENCE)])
    tank_hz = figures["free_tank_ghz_middle"] * 1e9
    reference = s_phi_from_dbc(REFERENCE_DBC_HZ)
    doubler = additive_s_phi(density, figures["injected_current_a"])
    # Loss noise of the tank's conductance, the oscillator current over its amplitude, doubled for the pair
    tank_noise = 4 * BOLTZMANN * kelvin * figures["oscillator_current_a"] / figures["free_amplitude_v_middle"] * PAIR_FACTOR
    free = leeson_s_phi(tank_noise, figures["oscillator_current_a"], tank_hz, values["tank_q"], OFFSET_HZ)
    half = figures["lock_half_range_hz"]

    runs.report("reference_dbc_hz", REFERENCE_DBC_HZ)
    runs.report("doubler_noise_pa_rthz", math.sqrt(density) * 1e12)
    runs.report("doubler_dbc_hz", dbc_from_s_phi(doubler))
    runs.report("free_running_dbc_hz", dbc_from_s_phi(free))
    runs.report("lock_half_range_mhz", half / 1e6)
    runs.report("output_dbc_hz", dbc_from_s_phi(4 * locked_s_phi(4 * reference + doubler, free, half, OFFSET_HZ)))
    runs.report("excess_db", excess(reference, doubler, free, half, OFFSET_HZ))
    runs.report("reference_at_limit_dbc_hz", dbc_from_s_phi(reference_at_limit(doubler, free, half, OFFSET_HZ)))


if __name__ == "__main__":
    sys.exit(main())
