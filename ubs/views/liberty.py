"""Floor 4: Liberty from a characterization result (ubs.char.characterize), one file per corner,
and a small Liberty reader for the checks.

Units as the kit's Liberty: 1ns, 1pF, 1pW, 1uA, 1V, 1kohm; internal power tables in pJ (V^2 * pF).
"""
import re
from pathlib import Path

from ubs import files
from ubs.char.driver import DRIVER_CELL

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


def lib_path(out_dir, cell, corner_name) -> Path:
    return Path(out_dir) / f"{cell}__{corner_name}.lib"


def _num(x):
    return f"{x:.6g}"


def _row(values):
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(kind, template, index_1, index_2, values, pad):
    rows = (", \\\n" + pad + "  ").join(_row(r) for r in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f"{pad}  index_1 ({_row(index_1)});\n{pad}  index_2 ({_row(index_2)});\n"
            f"{pad}  values ( \\\n{pad}  {rows} \\\n{pad}  );\n{pad}}}\n")


def _state_text(state):
    side = " ".join(f"{p}={v}" for p, v in state["side"].items())
    return f"input {state['in_edge']}s with {side}"


def sdf_cond(side: dict) -> str:
    """The kit's sdf_cond spelling of a side state: (B == 1'b0), joined by &&."""
    return " && ".join(f"({p} == 1'b{v})" for p, v in side.items())


def _timing(pin, arc, pad, comment, when=None, side=None):
    out = [f"      timing () {{\n        /* {comment} */\n        related_pin : \"{pin}\";\n"]
    if when:
        out.append(f"        when : \"{when}\";\n        sdf_cond : \"{sdf_cond(side)}\";\n")
    out.append(f"        timing_sense : {arc['timing_sense']};\n        timing_type : combinational;\n")
    out += [_table(kind, DELAY_TEMPLATE, *arc["index"], arc[kind], pad) for kind in TABLES]
    out.append("      }\n")
    return "".join(out)


def _power(pin, arc, pad, when=None):
    out = [f"      internal_power () {{\n        related_pin : \"{pin}\";\n"]
    if when:
        out.append(f"        when : \"{when}\";\n")
    out += [_table(kind, POWER_TEMPLATE, *arc["index"], arc[kind], pad) for kind in ("rise_power", "fall_power")]
    out.append("      }\n")
    return "".join(out)


def output_pin_text(result, out) -> str:
    """One output pin: its function, then per input its timing (when-conditioned sets and the default of a
    non-unate arc) and the internal power of the events this output carries."""
    i1, i2 = result["index_1"], result["index_2"]
    pad = "        "
    p = [f"    pin ({out}) {{\n      direction : output;\n      function : \"{result['outputs'][out]}\";\n"
         "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
         f"      min_capacitance : {_num(i2[0])};\n      max_capacitance : {_num(result['max_capacitance'])};\n"]
    arcs = result["arcs"].get(out, {})
    power = []
    for pin in result["inputs"]:
        if pin not in arcs:
            continue
        arc = {**arcs[pin], "index": (i1, i2)}
        if "when" in arc:
            for when, w in arc["when"].items():
                w = {**w, "index": (i1, i2)}
                p.append(_timing(pin, w, pad, f"tables under {when}", when, w["side"]))
                if w["energy"]:
                    power.append(_power(pin, w, pad, when))
            p.append(_timing(pin, arc, pad, "the worst of the conditioned tables, point by point"))
        else:
            st = arc["table_state"]
            p.append(_timing(pin, arc, pad, f"rise tables: {_state_text(st['rise'])}; fall tables: {_state_text(st['fall'])}"))
            if arc["energy"]:
                power.append(_power(pin, arc, pad))
    return "".join(p + power) + "    }\n"


def liberty_text(result: dict, area: float, extractor: str) -> str:
    """The Liberty text of one corner. `area` in um^2; `extractor` names what made the netlist."""
    c = result["corner"]
    lib = f"ubs_{c['name']}"
    i1, i2 = result["index_1"], result["index_2"]
    cell = result["cell"]
    live = result.get("pass_inputs", [])
    p = []
    p.append(f"/* {cell} at {c['name']} ({c['mos_section']}, {c['voltage']} V, {c['temperature']} C).\n"
             f"   Figures from ngspice on {Path(result['netlist']).name}, {extractor};\n"
             f"   characterized by urboothslice ubs.char:\n"
             f"   pins driven by captured {DRIVER_CELL} waveforms, delay 50/50 %, slew 20-80 %,\n"
             + (f"   pass pins {', '.join(live)} (they reach a source or drain) driven live by {DRIVER_CELL} in the deck,\n"
                f"   its input ramping in one slew, its load tuned per point to the index slew at the pin (a larger kit\n"
                f"   inverter where it cannot make it), and held by it when not switching;\n" if live else "")
             + f"   the timed output at the index load, any other output at {_num(i2[0])} pF;\n"
             f"   timing tables under the worst side-input state per output edge (named per arc), or, for a\n"
             f"   non-unate arc, one set per side state (when) and a default that is their worst point by point;\n"
             f"   pin capacitance = pin charge between its 20 % and 80 % crossings / (0.6 VDD), max over\n"
             f"   sensitizing states at slew {i1[result['reference_index'][0]]} ns, load {i2[result['reference_index'][1]]} pF"
             + (", and for pass pins over every load up to\n   max_capacitance (the largest whose output transition stays"
                " within the inputs' max_transition)" if live else "") + ";\n"
             f"   leakage counts input-pin gate leakage; internal energy = VDD * (Q(VDD) + Q(VSS)"
             + (" + Q(pass pins)" if live else "") + " - Q(load)) / 2,\n"
             f"   carried by the first output (in pin order) an event toggles. */\n")
    p.append(f"library ({lib}) {{\n")
    p.append("  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
             "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n"
             "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n")
    for edge in ("fall", "rise"):
        p.append(f"  input_threshold_pct_{edge} : 50;\n  output_threshold_pct_{edge} : 50;\n"
                 f"  slew_lower_threshold_pct_{edge} : 20;\n  slew_upper_threshold_pct_{edge} : 80;\n")
    p.append("  slew_derate_from_library : 1;\n")
    p.append(f"  nom_process : 1;\n  nom_temperature : {_num(c['temperature'])};\n  nom_voltage : {_num(c['voltage'])};\n")
    p.append(f"  voltage_map (VDD, {_num(c['voltage'])});\n  voltage_map (VSS, 0);\n")
    p.append(f"  operating_conditions ({c['name']}) {{\n    process : 1;\n"
             f"    temperature : {_num(c['temperature'])};\n    voltage : {_num(c['voltage'])};\n  }}\n")
    p.append(f"  default_operating_conditions : {c['name']};\n")
    p.append(f"  lu_table_template ({DELAY_TEMPLATE}) {{\n    variable_1 : input_net_transition;\n"
             f"    variable_2 : total_output_net_capacitance;\n    index_1 ({_row(i1)});\n    index_2 ({_row(i2)});\n  }}\n")
    p.append(f"  power_lut_template ({POWER_TEMPLATE}) {{\n    variable_1 : input_transition_time;\n"
             f"    variable_2 : total_output_net_capacitance;\n    index_1 ({_row(i1)});\n    index_2 ({_row(i2)});\n  }}\n")
    p.append(f"  cell ({cell}) {{\n    area : {_num(area)};\n")
    p.append(f"    cell_leakage_power : {_num(result['cell_leakage_power'])};\n")
    for leak in result["leakage"]:
        p.append(f"    leakage_power () {{\n      value : {_num(leak['value'])};\n      when : \"{leak['when']}\";\n    }}\n")
    p.append("    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
             "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n")
    for out in result["outputs"]:
        p.append(output_pin_text(result, out))
    for pin in result["inputs"]:
        cap = result["pins"][pin]
        p.append(f"    pin ({pin}) {{\n      direction : input;\n"
                 "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                 f"      max_transition : {_num(i1[-1])};\n"
                 f"      capacitance : {_num(cap['capacitance'])};\n"
                 f"      rise_capacitance : {_num(cap['rise_capacitance'])};\n"
                 f"      rise_capacitance_range ({_num(cap['rise_capacitance_range'][0])}, "
                 f"{_num(cap['rise_capacitance_range'][1])});\n"
                 f"      fall_capacitance : {_num(cap['fall_capacitance'])};\n"
                 f"      fall_capacitance_range ({_num(cap['fall_capacitance_range'][0])}, "
                 f"{_num(cap['fall_capacitance_range'][1])});\n    }}\n")
    p.append("  }\n}\n")
    return "".join(p)


def write_liberty(result: dict, out_dir, area: float, extractor: str) -> Path:
    """Write <out_dir>/<cell>__<corner>.lib (through a temporary name); returns its path."""
    return files.write_text(lib_path(out_dir, result["cell"], result["corner"]["name"]),
                            liberty_text(result, area, extractor))


# -- reading -------------------------------------------------------------------------------------------------
TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse(text: str) -> dict:
    """A Liberty file as nested groups: {'type', 'name', 'attrs': {k: v}, 'complex': {k: [args]}, 'groups': [..]}."""
    toks = [t for t in TOKEN.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def group(kind, name):
        nonlocal pos
        g = {"type": kind, "name": name, "attrs": {}, "complex": {}, "groups": []}
        while toks[pos] != "}":
            key = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g["attrs"][key] = toks[pos + 1].strip('"')
                pos += 2
                if toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                args = []
                pos += 1
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(key, ",".join(args)))
                    pos += 1
                else:
                    g["complex"].setdefault(key, []).append(args)
                    if toks[pos] == ";":
                        pos += 1
            else:
                raise ValueError(f"Liberty syntax near {' '.join(toks[pos - 3:pos + 3])}")
        return g

    while toks[pos] != "library":
        pos += 1
    name = toks[pos + 2]
    pos += 5
    return group("library", name)


def numbers(args):
    """Values of index_1/values args (strings of comma-separated numbers) as a list of rows."""
    return [[float(x) for x in a.split(",")] for a in args]


def reference_index(lib_cell) -> tuple:
    """(i, j) of the reference point in a read_cell() result: the middle of the slew and load indices."""
    return len(lib_cell["index_1"]) // 2, len(lib_cell["index_2"]) // 2


def read_cell(path, cell) -> dict:
    """The figures of one cell: {'area', 'leakage', 'pins': {pin: caps}, 'functions': {output: function},
    'arcs': {output: {pin: {timing_sense, tables, 'when': {condition: {timing_sense, tables}}}}}, 'index_1',
    'index_2'}; tables as 7x7 lists (ns, pF, pJ). An arc's unconditioned timing and power go in the arc itself,
    when-conditioned ones under 'when'."""
    lib = parse(Path(path).read_text())
    c = next(g for g in lib["groups"] if g["type"] == "cell" and g["name"] == cell)
    out = {"library": lib["name"], "area": float(c["attrs"]["area"]),
           "cell_leakage_power": float(c["attrs"]["cell_leakage_power"]),
           "leakage": {g["attrs"]["when"]: float(g["attrs"]["value"]) for g in c["groups"] if g["type"] == "leakage_power"},
           "pins": {}, "functions": {}, "arcs": {}}
    for pin in (g for g in c["groups"] if g["type"] == "pin"):
        a = pin["attrs"]
        if a["direction"] == "input":
            out["pins"][pin["name"]] = {k: float(a[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
            continue
        out["functions"][pin["name"]] = a["function"]
        out.setdefault("max_capacitance", {})[pin["name"]] = float(a["max_capacitance"])
        for t in pin["groups"]:
            arc = out["arcs"].setdefault(pin["name"], {}).setdefault(t["attrs"]["related_pin"], {})
            if "when" in t["attrs"]:
                arc = arc.setdefault("when", {}).setdefault(t["attrs"]["when"], {})
            if t["type"] == "timing":
                arc["timing_sense"] = t["attrs"]["timing_sense"]
            for table in t["groups"]:
                arc[table["type"]] = numbers(table["complex"]["values"][0])
                out["index_1"] = numbers(table["complex"]["index_1"][0])[0]
                out["index_2"] = numbers(table["complex"]["index_2"][0])[0]
    return out


def each_arc(lib_cell):
    """(output, pin, condition or None, arc) for every timing set of a read_cell() result."""
    for output, by_pin in lib_cell["arcs"].items():
        for pin, arc in by_pin.items():
            yield output, pin, None, arc
            for when, w in arc.get("when", {}).items():
                yield output, pin, when, w
