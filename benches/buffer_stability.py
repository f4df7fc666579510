"""Stability of the output stage as a two-port"""

import sys

import numpy as np

import runs
from measure import twoport, waveform

START_HZ = 1e9
STOP_HZ = 100e9
POINTS_A_DECADE = 100
EMF = 2.0


def deck(here):
    """The output stage alone, biased as in the circuit, between 50 ohm ports at emit and out."""
    body = ["* supplies and bias", f"vcc vcc 0 {here.vdd}", "iib_buf vcc ib_buf 100u", "rib_buf vcc ib_buf 100k",
            "* ports of 50 ohm, each off until its own sweep", "vport1 source1 0 dc 0 ac 0", "rport1 source1 emit 50",
            "vport2 source2 0 dc 0 ac 0", "rport2 source2 out 50",
            "xoutput emit out ib_buf vcc 0 output"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    # Drive port 1, then port 2
    for port, other in ((1, 2), (2, 1)):
        control += [f"alter @vport{other}[acmag] = 0", f"alter @vport{port}[acmag] = {EMF}",
                    f"ac dec {POINTS_A_DECADE} {START_HZ} {STOP_HZ}",
                    "let e_re = real(v(emit))", "let e_im = imag(v(emit))", "let o_re = real(v(out))", "let o_im = imag(v(out))",
                    f"wrdata port{port}.txt e_re e_im o_re o_im"]
    return "\n".join(["* output stage as a two-port", f'.include "{here.header}"', f'.include "{here.netlist}"', runs.OPTIONS,
                      *body, ".control", *control, ".endc", ".end", ""])


def main():
    here = runs.corner("rf_path")
    runs.progress(f"output stage two-port at {here.name}, {START_HZ / 1e9:g} to {STOP_HZ / 1e9:g} GHz")
    folder, _ = runs.run(here, "two_port", deck(here))
    names = ["e_re", "e_im", "o_re", "o_im"]
    first, second = (waveform.read(folder / f"port{k}.txt", names, scale="frequency") for k in (1, 2))
    if not np.allclose(first["frequency"], second["frequency"]):
        raise SystemExit("the two sweeps have different frequencies")
    pairs = [(data["e_re"] + 1j * data["e_im"], data["o_re"] + 1j * data["o_im"]) for data in (first, second)]
    s = twoport.scattering(*pairs, emf=EMF)

    frequency = first["frequency"]
    mu_min, mu_at = twoport.least(frequency, twoport.mu(*s))
    source_mu_min, source_at = twoport.least(frequency, twoport.mu(s[3], s[2], s[1], s[0]))
    k_min, k_at = twoport.least(frequency, twoport.rollett_k(*s))
    runs.progress(f"mu {mu_min:.4f} at {mu_at / 1e9:.2f} GHz, source side {source_mu_min:.4f} at {source_at / 1e9:.2f} GHz, "
                  f"K {k_min:.2f} at {k_at / 1e9:.2f} GHz")
    runs.report("mu_min", min(mu_min, source_mu_min))
    runs.report("k_min", k_min)
    runs.report("s12_max_db", 20 * np.log10(np.abs(s[1]).max()))


if __name__ == "__main__":
    sys.exit(main())
