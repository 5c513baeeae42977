# Environment of a bench: the corner header, the cell netlist and the run folder
import functools
import os
import re
import sys

import measure

PATHS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def fail(tool, message):
    print("%s: %s" % (tool, message), file=sys.stderr)
    sys.exit(1)


def environment(tool, cells=(), extra=()):
    """Read the bench's environment and stop on anything missing.

    Returns a dict with absolute paths under SIGNOFF_HEADER, SIGNOFF_NETLIST and
    SIGNOFF_DIR, every name in extra as given, and 'vdd' as a number when
    SIGNOFF_VDD is among extra. Each cell must be a subcircuit of the netlist.
    """
    names = PATHS + tuple(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(tool, "%s not set (benches/simenv.py writes them)" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in PATHS:
        env[name] = os.path.abspath(env[name])
    for name in PATHS[:2]:
        if not os.path.isfile(env[name]):
            fail(tool, "%s names no file (%s)" % (name, env[name]))
    if cells:
        with open(env["SIGNOFF_NETLIST"]) as f:
            netlist = f.read()
        for cell in cells:
            if not re.search(r"^\.subckt\s+%s\s" % cell, netlist, re.M | re.I):
                fail(tool, "netlist %s has no subckt %s" % (env["SIGNOFF_NETLIST"], cell))
    if "SIGNOFF_VDD" in env:
        try:
            env["vdd"] = float(env["SIGNOFF_VDD"])
        except ValueError:
            fail(tool, "SIGNOFF_VDD is not a number (%s)" % env["SIGNOFF_VDD"])
    return env


def waves(tool, path, nodes, currents=()):
    """Read a wrdata table: node voltages keyed by node name, currents by their vector name."""
    try:
        data = measure.read_wrdata(path, ["v(%s)" % node for node in nodes] + list(currents))
    except ValueError as error:
        fail(tool, str(error))
    return {name[2:-1] if name.startswith("v(") else name: values for name, values in data.items()}


def clock_phases(period=1e-9, edge=50e-12, start=1e-9):
    """The four bench clock phases ck0 to ck270, each a pulse source behind 50 ohm with real edges."""
    lines = []
    for pin, fraction in (("ck0", 0.0), ("ck90", 0.25), ("ck180", 0.5), ("ck270", 0.75)):
        lines.append("vsrc_%s src_%s 0 pulse(0 {vdd} %g %g %g %g %g)"
                     % (pin, pin, start + fraction * period, edge, edge, period / 2 - edge, period))
        lines.append("rsrc_%s src_%s %s 50" % (pin, pin, pin))
    return lines


# Output stage

STAGE_LINKS = ("tap0_t", "tap0_b", "tap1_t", "tap1_b", "tap2_t", "tap2_b", "tap3_t", "tap3_b", "oe_t", "hz",
               "gp0", "gp1", "gp2", "gp3", "gn0", "gn1", "gn2", "gn3", "gn4")


def output_stage(name, data, controls, pad, supplies, control=True):
    """Lines of one output stage, txctl as NAME_ctl and txout as NAME, joined by nets NAME_hz and so on.

    data holds ev od evp odp ck ckb, controls tap0 to tap3, zcu0 to zcu3, zcd0 to zcd4, oe, odt, vctlp and vctln, and
    supplies vddq vdd vss, each as nets in port order. With control false txctl is left out, and the
    bench drives the NAME_ nets itself.
    """
    vctlp, vctln = controls.split()[-2:]
    link = {net: "%s_%s" % (name, net) for net in STAGE_LINKS}
    split = STAGE_LINKS.index("gn0")
    drive = [link[net] for net in STAGE_LINKS[:split]] + [vctlp] + [link[net] for net in STAGE_LINKS[split:]] + [vctln]
    stage = ["%s %s %s %s %s txout" % (name, data, " ".join(drive), pad, supplies)]
    if not control:
        return stage
    return ["%s_ctl %s %s %s txctl" % (name, controls, " ".join(link[net] for net in STAGE_LINKS), supplies)] + stage


@functools.lru_cache(maxsize=None)
def txout_extracted(netlist):
    """Whether the netlist holds txout flat, as extracted, rather than with its branch subcircuits."""
    with open(netlist) as f:
        return not re.search(r"^\.subckt\s+txout_branch\s", f.read(), re.M | re.I)


# Strap wrapper of txout
STRAPPED_CELL = "txout_metal"
STRAPPED_INSTANCE = "xmetal"


@functools.lru_cache(maxsize=None)
def txout_strapped(netlist):
    """Whether the netlist's txout is a wrapper around the stage renamed STRAPPED_CELL."""
    with open(netlist) as f:
        return bool(re.search(r"^\.subckt\s+%s\s" % STRAPPED_CELL, f.read(), re.M | re.I))


def stage_net(netlist, path):
    """A net inside txout as the netlist names it: xb33.d on the schematic, xb33_d once txout is extracted flat.

    Inside the strap wrapper the same net is a level further down (xmetal.xb33_d).
    """
    net = path.replace(".", "_") if txout_extracted(netlist) else path
    return "%s.%s" % (STRAPPED_INSTANCE, net) if txout_strapped(netlist) else net
