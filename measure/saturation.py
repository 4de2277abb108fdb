#!/usr/bin/env python3
"""Smallest saturation margin |Vds| - vdss over the devices that a deck lists."""
import math
import re

from measure import operating, waves

LINE = re.compile(r"(?m)^saturation\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def margins(text):
    """Margin (V) of every device on a "saturation DEVICE VDS VDSS" line, by device."""
    found = {}
    for device, vds, vdss in LINE.findall(text):
        try:
            vds, vdss = float(vds), float(vdss)
        except ValueError:
            raise waves.MeasureError(f"{device}: unreadable Vds or vdss ({vds!r}, {vdss!r})") from None
        if not (math.isfinite(vds) and math.isfinite(vdss)) or vdss <= 0:
            raise waves.MeasureError(f"{device}: Vds {vds} V, vdss {vdss} V")
        if device in found:
            raise waves.MeasureError(f"{device} is listed twice")
        found[device] = vds - vdss
    if not found:
        raise waves.MeasureError("the run log lists no device for the saturation margin")
    return found


def worst(found):
    device = min(found, key=found.get)
    return device, found[device]


def measure(folder):
    text = operating.read_log(folder)
    operating.check_powered(text)
    found = margins(text)
    device, margin = worst(found)
    for name, value in sorted(found.items(), key=lambda item: item[1])[:5]:
        print(f"saturation margin of {name}: {value * 1e3:.1f} mV")
    print(f"smallest saturation margin: {device}")
    waves.report(sat_margin_mv=margin * 1e3, sat_devices=len(found))


if __name__ == "__main__":
    waves.main(measure)
