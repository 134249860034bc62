from dataclasses import dataclass, field

from .deck import LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS

# the level shifter is characterised at each corner's VDDL; under device mismatch it can fail to switch at 0.90 V
LEVEL_SHIFTER_INPUT_RANGE = (1.08, 1.20)
LEVEL_SHIFTER_OUTPUT_RANGE = (1.60, 1.80)


@dataclass
class Arc:
    pin: str
    sense: str
    cell_rise: list
    rise_transition: list
    cell_fall: list
    fall_transition: list


@dataclass
class Energy:
    pin: str
    rise: list          # pJ, by slew and load, or by slew alone on an input pin
    fall: list


@dataclass
class PinData:
    name: str
    direction: str
    related_power: str
    swing_name: str = ""            # voltage_map name of an input's swing where it is not its power pin's
    capacitance: tuple = ()         # pF, rise and fall
    function: str = ""
    arcs: list = field(default_factory=list)
    energies: list = field(default_factory=list)
    role: str = ""                  # level_shifter_data_pin, isolation_cell_data_pin, isolation_cell_enable_pin


@dataclass
class CellData:
    name: str
    area: float
    powers: tuple
    grounds: tuple
    pins: list
    leakage: list                   # (when, nW)
    kind: str = ""                  # level_shifter or isolation


def _number(value):
    return f"{value:.6g}"


def _row(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(lines, indent, name, template, values):
    pad = " " * indent
    if values and isinstance(values[0], list):
        body = (", \\\n" + pad + "        ").join(_row(row) for row in values)
    else:
        body = _row(values)
    lines += [f'{pad}{name} ("{template}") {{', f"{pad}    values ({body});", f"{pad}}}"]


def write(path, library_name, corner, voltages, cells, generator):
    lines = [
        f"/* {library_name}: written by {generator} from ngspice runs on the netlists of signoff extract */",
        f'library ("{library_name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
    ]
    for edge in ("rise", "fall"):
        lines += [
            f"    input_threshold_pct_{edge} : 50;",
            f"    output_threshold_pct_{edge} : 50;",
            f"    slew_lower_threshold_pct_{edge} : {SLEW_LOWER * 100:g};",
            f"    slew_upper_threshold_pct_{edge} : {SLEW_UPPER * 100:g};",
        ]
    lines += [
        "    slew_derate_from_library : 1;",
        "    default_max_transition : " + _number(SLEWS_NS[-1]) + ";",
        "    nom_process : 1;",
        f"    nom_voltage : {_number(corner.vdd)};",
        f"    nom_temperature : {_number(corner.temp)};",
        f'    operating_conditions ("{corner.name}") {{',
        "        process : 1;",
        f"        voltage : {_number(corner.vdd)};",
        f"        temperature : {_number(corner.temp)};",
        "    }",
        f'    default_operating_conditions : "{corner.name}";',
    ]
    for name, volts in voltages.items():
        lines.append(f"    voltage_map ({name}, {_number(volts)});")
    slews = ", ".join(_number(value) for value in SLEWS_NS)
    loads = ", ".join(_number(value) for value in LOADS_PF)
    lines += [
        '    lu_table_template ("delay_grid") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1 ("{slews}");',
        f'        index_2 ("{loads}");',
        "    }",
        '    power_lut_template ("energy_grid") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1 ("{slews}");',
        f'        index_2 ("{loads}");',
        "    }",
        '    power_lut_template ("energy_slew") {',
        '        variable_1 : "input_transition_time";',
        f'        index_1 ("{slews}");',
        "    }",
    ]
    for cell in cells:
        _cell(lines, cell)
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")


def _cell(lines, cell):
    lines += [f'    cell ("{cell.name}") {{', f"        area : {cell.area:.6g};"]
    if cell.kind == "level_shifter":
        lines += [
            "        is_level_shifter : true;",
            "        level_shifter_type : LH;",
            "        input_voltage_range (%s, %s);" % tuple(_number(value) for value in LEVEL_SHIFTER_INPUT_RANGE),
            "        output_voltage_range (%s, %s);" % tuple(_number(value) for value in LEVEL_SHIFTER_OUTPUT_RANGE),
        ]
    elif cell.kind == "isolation":
        lines.append("        is_isolation_cell : true;")
    # a level shifter's main rail is its output's, which placers need to put it in a row of that supply
    main = {pin.related_power for pin in cell.pins if pin.direction == "output"} if cell.kind == "level_shifter" else set()
    for power in cell.powers:
        lines += [f"        pg_pin ({power}) {{", "            pg_type : primary_power;",
                  f'            voltage_name : "{power}";']
        if power in main:
            lines.append("            std_cell_main_rail : true;")
        lines.append("        }")
    for ground in cell.grounds:
        lines += [f"        pg_pin ({ground}) {{", "            pg_type : primary_ground;",
                  f'            voltage_name : "{ground}";', "        }"]
    total = 0.0
    for when, power in cell.leakage:
        lines += ["        leakage_power () {", f'            when : "{when}";',
                  f"            value : {_number(power)};", "        }"]
        total += power
    lines.append(f"        cell_leakage_power : {_number(total / len(cell.leakage))};")
    ground = cell.grounds[0]
    powers = "".join(f"!{power}+" for power in cell.powers)
    for pin in cell.pins:
        lines += [f"        pin ({pin.name}) {{", f"            direction : {pin.direction};",
                  f'            related_power_pin : "{pin.related_power}";',
                  f'            related_ground_pin : "{ground}";']
        if pin.direction == "input":
            rise, fall = pin.capacitance
            lines += [f"            capacitance : {_number((rise + fall) / 2)};",
                      f"            rise_capacitance : {_number(rise)};",
                      f"            fall_capacitance : {_number(fall)};",
                      f"            max_transition : {_number(SLEWS_NS[-1])};"]
            if pin.swing_name:
                lines.append(f'            input_signal_level : "{pin.swing_name}";')
        else:
            lines += [f'            function : "{pin.function}";',
                      f'            power_down_function : "({powers}{ground})";',
                      f"            max_capacitance : {_number(LOADS_PF[-1])};"]
        if pin.role:
            lines.append(f"            {pin.role} : true;")
        for energy in pin.energies:
            lines.append("            internal_power () {")
            if pin.direction == "output":
                lines.append(f'                related_pin : "{energy.pin}";')
            template = "energy_grid" if pin.direction == "output" else "energy_slew"
            _table(lines, 16, "rise_power", template, energy.rise)
            _table(lines, 16, "fall_power", template, energy.fall)
            lines.append("            }")
        for arc in pin.arcs:
            lines += ["            timing () {", f'                related_pin : "{arc.pin}";',
                      f"                timing_sense : {arc.sense};", "                timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(lines, 16, name, "delay_grid", getattr(arc, name))
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
