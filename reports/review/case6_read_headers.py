import os
import sys

from salix.liberty.header import read_header
from salix.liberty.parser import parse_file

FOLDER = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


def rows(header):
    multiplier, symbol = header.capacitive_load_unit
    yield "time_unit", header.time_unit
    yield "capacitive_load_unit", f"{multiplier:g} {symbol}"
    yield "voltage", f"{header.voltage:g}"
    yield "temperature", f"{header.temperature:g}"
    for name in THRESHOLDS:
        yield name, f"{getattr(header, name):g}"
    yield "slew_derate_from_library", f"{header.slew_derate_from_library:g}"
    yield "operating_conditions name", header.conditions.name
    yield "operating_conditions process", f"{header.process:g}"
    yield "process_corner", header.process_corner


corners = sys.argv[1:] or ["ff_n40C_1v76", "ss_n40C_1v76"]
headers = []
for corner in corners:
    path = os.path.join(FOLDER, f"sky130_fd_sc_hd__{corner}.lib")
    headers.append(dict(rows(read_header(parse_file(path), path))))

print("| Entry | " + " | ".join(corners) + " | Differs |")
print("|---|" + "---|" * len(corners) + "---|")
for name in headers[0]:
    values = [header[name] for header in headers]
    differs = "yes" if len(set(values)) > 1 else "no"
    print(f"| {name} | " + " | ".join(values) + f" | {differs} |")
