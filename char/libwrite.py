"""ARDEF characterization: Liberty text from measured figures (library header like the kit's); named apart from
benches/verilog/liberty.py (the benches' reader), so that both can be imported in one test session."""


def num(x):
    """A Liberty number: 7 significant digits."""
    return f"{x:.7g}"


def qlist(xs):
    """A quoted comma-separated number list: "a, b, c"."""
    return '"' + ", ".join(num(x) for x in xs) + '"'


class Group:
    """A Liberty group: name (args) { attributes; groups }."""

    def __init__(self, name, *args):
        self.name, self.args, self.items = name, list(args), []

    def attr(self, key, value, quote=False):
        """Add a simple attribute key : value; (quoted if asked)."""
        self.items.append(("a", key, f'"{value}"' if quote else value))
        return self

    def cplx(self, key, *vals):
        """Add a complex attribute key (v1, v2, ...);."""
        self.items.append(("c", key, ", ".join(vals)))
        return self

    def group(self, g):
        """Add a subgroup and return it."""
        self.items.append(("g", g, None))
        return g

    def text(self, ind=0):
        """Liberty text of the group, indented by ind levels."""
        sp = "    " * ind
        args = ", ".join(f'"{a}"' if a else "" for a in self.args)
        out = [f"{sp}{self.name} ({args}) {{"]
        for kind, k, v in self.items:
            if kind == "a":
                out.append(f"{sp}    {k} : {v};")
            elif kind == "c":
                out.append(f"{sp}    {k} ({v});")
            else:
                out.append(k.text(ind + 1))
        out.append(f"{sp}}}")
        return "\n".join(out)


def table(name, template, idx1, values, idx2=None):
    """A lookup table group: values is a list (1-D) or a list of rows (2-D)."""
    g = Group(name, template)
    g.cplx("index_1", qlist(idx1))
    if idx2 is None:
        g.cplx("values", qlist(values))
    else:
        g.cplx("index_2", qlist(idx2))
        g.cplx("values", ", \\\n".join(qlist(r) for r in values))
    return g


def header(lib_name, corner, settings, templates):
    """The library group with units, thresholds, operating conditions and table templates."""
    lib = Group("library", lib_name)
    lib.cplx("technology", '"cmos"')
    for k, v in (("delay_model", '"table_lookup"'), ("bus_naming_style", '"%s[%d]"'),
                 ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("leakage_power_unit", '"1nW"'),
                 ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"')):
        lib.attr(k, v)
    lib.cplx("capacitive_load_unit", "1.0", '"pf"')
    lib.attr("revision", "1.0")
    d, lo, hi = settings["delay_pct"], settings["slew_low_pct"], settings["slew_high_pct"]
    for edge in ("rise", "fall"):
        lib.attr(f"input_threshold_pct_{edge}", num(d))
        lib.attr(f"output_threshold_pct_{edge}", num(d))
        lib.attr(f"slew_lower_threshold_pct_{edge}", num(lo))
        lib.attr(f"slew_upper_threshold_pct_{edge}", num(hi))
    lib.attr("slew_derate_from_library", num(settings["slew_derate"]))
    lib.attr("nom_process", "1.0")
    lib.attr("nom_temperature", num(corner["temp"]))
    lib.attr("nom_voltage", num(corner["vdd"]))
    lib.attr("default_cell_leakage_power", "0.0")
    lib.attr("default_fanout_load", "1.0")
    lib.attr("default_inout_pin_cap", "0.0")
    lib.attr("default_input_pin_cap", "0.0")
    lib.attr("default_output_pin_cap", "0.0")
    lib.attr("default_leakage_power_density", "0.0")
    lib.attr("default_max_transition", num(settings["max_transition"]))
    lib.attr("default_operating_conditions", f'"{corner["name"]}"')
    oc = lib.group(Group("operating_conditions", corner["name"]))
    oc.attr("process", "1.0").attr("temperature", num(corner["temp"]))
    oc.attr("voltage", num(corner["vdd"])).attr("tree_type", '"balanced_tree"')
    for net, v in (("VPWR", corner["vdd"]), ("VPB", corner["vdd"]), ("VGND", 0.0), ("VNB", 0.0)):
        lib.cplx("voltage_map", f'"{net}"', num(v))
    for kind, name, variables, indices in templates:
        t = lib.group(Group(kind, name))
        for i, (var, idx) in enumerate(zip(variables, indices), 1):
            t.attr(f"variable_{i}", f'"{var}"')
        for i, idx in enumerate(indices, 1):
            t.cplx(f"index_{i}", qlist(idx))
    return lib


def pg_pins(cell):
    """The four power/ground pins of a kit-style cell."""
    for name, typ, extra in (("VGND", "primary_ground", ("related_bias_pin", "VNB")),
                             ("VNB", "pwell", ("physical_connection", "device_layer")),
                             ("VPB", "nwell", ("physical_connection", "device_layer")),
                             ("VPWR", "primary_power", ("related_bias_pin", "VPB"))):
        g = cell.group(Group("pg_pin", name))
        g.attr("pg_type", f'"{typ}"').attr("voltage_name", f'"{name}"')
        g.attr(extra[0], f'"{extra[1]}"')


def ff_group(cell, names, clocked_on, next_state="D"):
    """An ff group with active-low preset/clear, SET_B winning (clear_preset_var1/2 = H/L)."""
    g = cell.group(Group("ff", *names))
    g.attr("clear", '"!RESET_B"').attr("clear_preset_var1", '"H"').attr("clear_preset_var2", '"L"')
    g.attr("clocked_on", f'"{clocked_on}"').attr("next_state", f'"{next_state}"').attr("preset", '"!SET_B"')
    return g


def timing(pin, related, ttype, sense=None, tables=(), extra=()):
    """A timing group on pin: related pin, timing type, optional sense, tables and attributes."""
    t = pin.group(Group("timing"))
    for k, v in extra:
        t.attr(k, v)
    t.attr("related_pin", f'"{related}"')
    if sense:
        t.attr("timing_sense", f'"{sense}"')
    t.attr("timing_type", f'"{ttype}"')
    for tb in tables:
        t.group(tb)
    return t
