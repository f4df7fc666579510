"""Rail modes of the free-running RF path"""

import os
import re

import runs
from measure import spectrum, waveform

CORE = runs.ROOT / "spice" / "core_split.spice"
# Give a second mode 8 ns to grow from the kick, then compare the last two 4 ns windows
STOP = 12e-9
SPAN = 4e-9
# The tank runs at 12.5 to 16.5 GHz extracted and up to about 19.5 GHz on the schematic
TANK_BAND = (8e9, 24e9)
# Search up to 150 GHz, where the 1 ps step still gives about seven points a period
HIGHEST = 150e9
# The tank's oscillation lies this far under a tone outside the band where it no longer runs
NO_CARRIER_DB = 20


def rails():
    """Each segment's values a side: the defaults of core_split, or those that signoff's --at sets."""
    text = CORE.read_text().replace("\n+", " ")
    line = re.search(r"(?im)^\.subckt core_split .*$", text)[0]
    return {name: os.environ.get(f"SIGNOFF_{name.upper()}", value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def split_path(values):
    """spice/rf_path.spice with core_split and the spiral alone in place of core and tank_coil."""
    text = (runs.ROOT / "spice" / "rf_path.spice").read_text()
    settings = " ".join(f"{name}={value}" for name, value in values.items())
    for cell, replacement in (("core", f"core_split {settings}"), ("tank_coil", "tank_spiral")):
        text, count = re.subn(rf"(?m)^(x\S+ .*) {cell}[ \t]*$", rf"\1 {replacement}", text)
        if count != 1:
            raise SystemExit(f"spice/rf_path.spice holds {count} instances of {cell}, not one")
    return text


def free_run(here, code, values):
    """The strongest tone at the output that is no harmonic of the tank, over the last SPAN of a kicked run."""
    probes = ["v(out)", "v(xdut.tank_p)", "v(xdut.tank_n)"]
    body = runs.sources(here, code) + ["* start-up kick", f"ikick {' '.join(here.tank)} pulse(0 10u 20p 1p 1p 10p 1)",
                                       f".tran {runs.STEP} {STOP} 0 {runs.STEP}", ".save " + " ".join(probes)]
    control = ["set wr_singlescale", "set wr_vecnames", "run", "wrdata out.txt " + " ".join(probes)]
    text = runs.deck(here, f"split rails, free-running at code {code}", body, control,
                     circuit=[f'.include "{CORE}"', split_path(values)])
    folder, _ = runs.run(here, f"split_{code}", text)

    data = waveform.read(folder / "out.txt", probes)
    time, out, tank = data["time"], data["v(out)"], data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    stop = time[-1]
    fundamental, swing = spectrum.strongest_tone(time, tank, stop - SPAN, stop, *TANK_BAND)
    strongest, level = spectrum.strongest_tone(time, tank, stop - SPAN, stop, TANK_BAND[0], HIGHEST)
    found = spectrum.strongest_spur(time, out, fundamental, stop - SPAN, stop, highest=HIGHEST)
    earlier = spectrum.strongest_spur(time, out, fundamental, stop - 2 * SPAN, stop - SPAN, highest=HIGHEST)
    runs.progress(f"code {code}: tank at {fundamental / 1e9:.3f} GHz, carrier {found.carrier_frequency / 1e9:.3f} GHz "
                  f"at {spectrum.dbm(found.carrier_amplitude):.1f} dBm, strongest other tone {found.frequency / 1e9:.2f} GHz "
                  f"{found.dbc:.1f} dB under it ({earlier.frequency / 1e9:.2f} GHz {earlier.dbc:.1f} dB in the window before)")

    if TANK_BAND[0] < strongest < TANK_BAND[1]:
        return found
    over = -float(spectrum.dbc(swing, level))
    runs.progress(f"code {code}: the tank's strongest tone lies at {strongest / 1e9:.2f} GHz, {over:.1f} dB over its own oscillation")

    # Where the tank's own oscillation has all but died, the output holds no carrier to compare with. Take the tank's
    # oscillation against its strongest tone instead, which is then far below zero.
    if over > NO_CARRIER_DB:
        found = spectrum.Spur(-over, strongest, found.carrier_frequency, found.carrier_amplitude)
    return found


here = runs.corner()
values = rails()
runs.progress(f"split rails at {here.name}: " + ", ".join(f"{name} {value}" for name, value in values.items()))
runs.progress(f"free-running runs of {STOP * 1e9:g} ns at codes 0 and {runs.CODES - 1}")
codes = (0, runs.CODES - 1)
found = dict(zip(codes, runs.side_by_side(free_run, [(here, code, values) for code in codes])))
worst, tone = spectrum.worst(found)

for code in codes:
    runs.report(f"tone_dbc_code{code}", found[code].dbc)
    runs.report(f"tone_ghz_code{code}", found[code].frequency / 1e9)
    runs.report(f"f_code{code}_ghz", found[code].carrier_frequency / 1e9)
    runs.report(f"pout_dbm_code{code}", spectrum.dbm(found[code].carrier_amplitude))
runs.report("tone_dbc", tone.dbc)
runs.report("tone_code", worst)
