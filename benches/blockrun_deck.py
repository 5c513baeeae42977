# Block run decks and runner
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODE_SOURCE_OHM = 1000
DONE = "BLOCKRUN DONE"


class BlockRunError(Exception):
    pass


def progress(text, tool="chain"):
    print("%s: %s" % (tool, text), file=sys.stderr, flush=True)


def code_bits(value, width):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise BlockRunError("code %r does not fit in %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in range(width)]


class Deck:
    def __init__(self, title, env, includes=()):
        self.vdd = float(env["vdd"])
        self.lines = [title, ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"]]
        for path in includes:
            self.lines.append(".include %s" % os.path.join(ROOT, path))

    def add(self, *lines):
        self.lines.extend(lines)

    def static(self, net, level):
        # Tie a control input through a source resistance
        self.add("v_%s %s_src 0 dc %g" % (net, net, self.vdd if level else 0),
                 "r_%s %s_src %s %d" % (net, net, net, CODE_SOURCE_OHM))

    def code(self, prefix, value, width):
        for bit, level in enumerate(code_bits(value, width)):
            self.static("%s%d" % (prefix, bit), level)

    def pwl(self, net, points, ohm):
        text = " ".join("%.6g %.6g" % point for point in points)
        self.add("v_%s %s_src 0 pwl(%s)" % (net, net, text), "r_%s %s_src %s %g" % (net, net, net, ohm))

    def control(self, *lines):
        self.add(".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7")
        self.add(*lines)
        self.add('echo "%s"' % DONE, "quit", ".endc")

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n.end\n")


def pulse_points(start, width, edge, high, low=0.0):
    # One pulse, its width taken between the 50% points of its ramps
    rise = start - edge / 2
    fall = start + width - edge / 2
    return [(0.0, low), (rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]


def run_decks(jobs, limit=2, tool="chain", done=DONE):
    """Run (name, deck path) jobs, at most limit at once, and return name -> (log, cpu seconds, peak MB).

    Every deck must echo done before it quits, unless done is None.
    """
    waiting = list(jobs)
    running = {}
    results = {}
    failures = []
    while waiting or running:
        while waiting and len(running) < limit:
            name, path = waiting.pop(0)
            folder = os.path.dirname(path)

            # Expand the kit's per-instance models in HSPICE mode, which keeps expansion linear
            with open(os.path.join(folder, ".spiceinit"), "w") as f:
                f.write("set ngbehavior=hs\n")
            log = open(path + ".log", "w")
            process = subprocess.Popen(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)

            # Hold the process object until wait4 reaps it. The next Popen polls a dropped
            # object and can reap the child first, after which wait4 never sees its exit.
            running[process.pid] = (name, path, log, time.monotonic(), process)
            progress("started %s" % (name,), tool)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, path, log, started, process = running.pop(pid)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        peak = usage.ru_maxrss / 1024
        with open(path + ".log") as f:
            text = f.read()
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        lowered = text.lower()
        if code != 0:
            failures.append("%s: ngspice exited with %d, see %s.log" % (name, code, path))
        elif done is not None and done not in text:
            failures.append("%s: ngspice stopped before the end, see %s.log" % (name, path))
        else:
            for bad in ("timestep too small", "simulation interrupted", "singular matrix", "no such vector"):
                if bad in lowered:
                    failures.append("%s: ngspice reported '%s', see %s.log" % (name, bad, path))
                    break
        results[name] = (text, cpu, peak)
        progress("%s took %.1f CPU s (%.1f s wall, %.0f MB peak)" % (name, cpu, time.monotonic() - started, peak),
                 tool)
    if failures:
        raise BlockRunError("; ".join(failures))
    return results


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def peak_children():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
