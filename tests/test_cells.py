import json
import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
TECH_JSON = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# Q1's PTAT current and the vcas resistor's, measured through xrfeed at ff_hot with a probe
# in a copy of the extracted netlist (design review K2)
FEED_CURRENT_MA = 4.01


def instance(text, name):
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == name:
            return fields
    raise AssertionError(f"no instance {name}")


def parameter(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            return float(re.sub(r"u$", "", field.split("=")[1]))
    raise AssertionError(f"no {key} in {' '.join(fields)}")


def test_feed_resistor_width_carries_its_current():
    rating_ua_per_um = float(json.loads(TECH_JSON.read_text())["techParams"]["rsil_ipspec"])
    feed = instance((ROOT / "cells/ef_buffer.spice").read_text(), "xrfeed")
    width = parameter(feed, "w")
    assert width >= 3.0
    assert width * rating_ua_per_um / 1e3 >= 1.4 * FEED_CURRENT_MA


def test_feed_resistor_drawn_as_written():
    feed = instance((ROOT / "cells/ef_buffer.spice").read_text(), "xrfeed")
    script = (ROOT / "layout/ef_buffer.py").read_text()
    drawn = {key: float(re.search(rf"^RFEED_{key} = ([0-9.]+)", script, re.MULTILINE).group(1))
             for key in ("WIDTH", "LENGTH")}
    assert (drawn["WIDTH"], drawn["LENGTH"]) == (parameter(feed, "w"), parameter(feed, "l"))
