#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
SPAN = 0.2
STEP = 0.01
LOAD = 1.6e-12
HOLD = 3e-12  # C3 on G during the auto-zero check
IBIAS = 5e-6
SUPPLY_STEP = 0.01
SETTLE_TIME = 450e-9
SETTLE_BAND = 1e-4
TARGET = 2800.0

# CORNERS
# name: (model section, temperature, VDD)
CORNERS = {
    "tt": ("mos_tt", 27, 1.20),
    "ss": ("mos_ss", 0, 1.08),
    "ff": ("mos_ff", 85, 1.32),
    "sf_low": ("mos_sf", 0, 1.08),
    "sf_high": ("mos_sf", 85, 1.32),
    "fs_low": ("mos_fs", 0, 1.08),
    "fs_high": ("mos_fs", 85, 1.32),
}


def mos(name, kind, drain, gate, source, width, length, fingers=1):
    model, body = ("sg13_lv_nmos", "0") if kind == "n" else ("sg13_lv_pmos", "vdd")
    return f"x{name} {drain} {gate} {source} {body} {model} w={width * fingers}u l={length}u ng={fingers}", (name, kind)


# TOPOLOGIES
# Each gives the lines of its core (ports g and n, supplies core and aux, then its bias nets)
# and of its mirror (supply mirror), the devices held to saturation, the node that IBIAS
# feeds and the bias nets.
def regulated(size):
    """Cascoded inverter whose cascodes are regulated by one common-source amplifier each."""
    core = [
        mos("pmos", "p", "p_drain", "g", "core", *size["pmos"]),
        mos("pcascode", "p", "n", "p_gate", "p_drain", *size["pcascode"]),
        mos("ncascode", "n", "n", "n_gate", "n_drain", *size["ncascode"]),
        mos("nmos", "n", "n_drain", "g", "0", *size["nmos"]),
        mos("amplifier_n", "n", "n_gate", "n_drain", "0", *size["amplifier_n"]),
        mos("load_n", "p", "n_gate", "vbp", "aux", *size["load_n"]),
        mos("amplifier_p", "p", "p_gate", "p_drain", "aux", *size["amplifier_p"]),
        mos("load_p", "n", "p_gate", "vbn", "0", *size["load_p"]),
    ]
    mirror = [
        mos("reference", "n", "vbn", "vbn", "0", *size["reference"]),
        mos("copy", "n", "vbp", "vbn", "0", *size["reference"]),
        mos("pdiode", "p", "vbp", "vbp", "mirror", *size["pdiode"]),
    ]
    return core, mirror, ["pmos", "pcascode", "ncascode", "nmos"], "vbn", ("vbn", "vbp")


def boosted(size):
    """Cascoded inverter whose cascodes are regulated by level-shifted amplifiers: a follower of
    the other type lifts or drops the sensed node into the input range of a common source."""
    core = [
        mos("pmos", "p", "p_drain", "g", "core", *size["pmos"]),
        mos("pcascode", "p", "n", "p_gate", "p_drain", *size["pcascode"]),
        mos("ncascode", "n", "n", "n_gate", "n_drain", *size["ncascode"]),
        mos("nmos", "n", "n_drain", "g", "0", *size["nmos"]),
        mos("follower_n", "p", "0", "n_drain", "n_shift", *size["follower_n"]),
        mos("source_n", "p", "n_shift", "vbp", "aux", *size["source_n"]),
        mos("amplifier_n", "n", "n_gate", "n_shift", "0", *size["amplifier_n"]),
        mos("load_n", "p", "n_gate", "vbp", "aux", *size["load_n"]),
        mos("follower_p", "n", "aux", "p_drain", "p_shift", *size["follower_p"]),
        mos("sink_p", "n", "p_shift", "vbn", "0", *size["sink_p"]),
        mos("amplifier_p", "p", "p_gate", "p_shift", "aux", *size["amplifier_p"]),
        mos("load_p", "n", "p_gate", "vbn", "0", *size["load_p"]),
    ]
    # IBIAS sees only the reference diode, and VBN is a copy of it on a diode of its own.
    mirror = [
        mos("reference", "n", "ibias", "ibias", "0", *size["reference"]),
        mos("copy", "n", "vbp", "ibias", "0", *size["reference"]),
        mos("pdiode", "p", "vbp", "vbp", "mirror", *size["pdiode"]),
        mos("psource", "p", "vbn", "vbp", "mirror", *size["pdiode"]),
        mos("ndiode", "n", "vbn", "vbn", "0", *size["reference"]),
    ]
    return core, mirror, ["pmos", "pcascode", "ncascode", "nmos"], "ibias", ("vbn", "vbp")


def long_nmos(size):
    """Cascoded inverter with long NMOS, so that the NMOS side loses less gain, and cascode
    gates from diodes of the mirror."""
    core = [
        mos("pmos", "p", "p_drain", "g", "core", *size["pmos"]),
        mos("pcascode", "p", "n", "vbp", "p_drain", *size["pcascode"]),
        mos("ncascode", "n", "n", "vbn", "n_drain", *size["ncascode"]),
        mos("nmos", "n", "n_drain", "g", "0", *size["nmos"]),
    ]
    mirror = [
        mos("reference", "n", "reference", "reference", "0", *size["reference"]),
        mos("copy", "n", "vbp", "reference", "0", *size["reference"]),
        mos("pdiode", "p", "vbp", "vbp", "mirror", *size["pdiode"]),
        mos("psource", "p", "vbn", "vbp", "mirror", *size["psource"]),
        mos("ndiode", "n", "vbn", "vbn", "0", *size["ndiode"]),
    ]
    return core, mirror, ["pmos", "pcascode", "ncascode", "nmos"], "reference", ("vbn", "vbp")


def limited(size):
    """Header-limited cascoded inverter, as on SKY130, whose NMOS cascode is regulated by a
    level-shifted amplifier; the footer is driven fully on."""
    core = [
        mos("header", "p", "p_source", "vbh", "core", *size["header"]),
        mos("pmos", "p", "p_drain", "g", "p_source", *size["pmos"]),
        mos("pcascode", "p", "n", "vbc", "p_drain", *size["pcascode"]),
        mos("ncascode", "n", "n", "n_gate", "n_drain", *size["ncascode"]),
        mos("nmos", "n", "n_drain", "g", "n_source", *size["nmos"]),
        mos("footer", "n", "n_source", "vdd", "0", *size["footer"]),
        mos("follower_n", "p", "0", "n_drain", "n_shift", *size["follower_n"]),
        mos("source_n", "p", "n_shift", "vbp", "aux", *size["source_n"]),
        mos("amplifier_n", "n", "n_gate", "n_shift", "0", *size["amplifier_n"]),
        mos("load_n", "p", "n_gate", "vbp", "aux", *size["load_n"]),
    ]
    mirror = [
        mos("reference", "n", "vbn", "vbn", "0", *size["reference"]),
        mos("copy", "n", "vbp", "vbn", "0", *size["reference"]),
        mos("pdiode", "p", "vbp", "vbp", "mirror", *size["pdiode"]),
        mos("hcopy", "n", "vbh", "vbn", "0", *size["reference"]),
        mos("hdiode", "p", "vbh", "vbh", "mirror", *size["hdiode"]),
        mos("ccopy", "n", "vbc", "vbn", "0", *size["reference"]),
        mos("cdiode", "p", "vbc", "vbc", "mirror", *size["cdiode"]),
    ]
    return core, mirror, ["pmos", "pcascode", "ncascode", "nmos"], "vbn", ("vbh", "vbc", "vbn", "vbp")


# DECKS
def circuit(topology, size, corner):
    library, temp, vdd = CORNERS[corner]
    root = pathlib.Path(os.environ["PDK_ROOT"])
    core, mirror, working, feed, biases = TOPOLOGIES[topology]["build"](size)
    lines = [
        f".lib {root / 'ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib'} {library}",
        f".temp {temp}",
        f".param vcom={vdd / 2}",
        "",
        "* SUPPLIES AND MIRROR",
        f"vsupply vdd 0 dc {vdd}",
        "vcore vdd core dc 0",
        "vaux vdd aux dc 0",
        "vmirror vdd mirror dc 0",
        f"ibias mirror {feed} dc {IBIAS}",
    ]
    lines += [line for line, _ in mirror]
    lines += ["", f".subckt amplifier g n vdd core aux {' '.join(biases)}"] + [line for line, _ in core] + [".ends"]
    kinds = {name: kind for _, (name, kind) in core}
    return "\n".join(lines) + "\n", working, kinds, vdd, " ".join(biases)


def probe(instance, name, kind, parameter):
    model = "nsg13_lv_nmos" if kind == "n" else "nsg13_lv_pmos"
    return f"@n.{instance}.x{name}.{model}[{parameter}]"


def sweep_deck(topology, size, corner):
    text, working, kinds, vdd, biases = circuit(topology, size, corner)
    levels = round(2 * SPAN / STEP) + 1
    lines = [
        "core under test, output swept over the span",
        text,
        "* CORE, with the integrator's load",
        f"xdut g n vdd core aux {biases} amplifier",
        f"cload n 0 {LOAD}",
        "",
        "* DC SERVO ON THE INPUT",
        "* The servo holds N at the target through a 1 GH choke, while the 1 F capacitor",
        "* ties G to the AC source, so the loop is open above a few mHz.",
        "vtarget target 0 dc {vcom}",
        "bservo drive 0 v={vcom + 0.4*tanh(1e4*(v(n) - v(target))/0.4)}",
        "lservo drive g 1e9",
        "cstim g stim 1",
        "vstim stim 0 dc 0 ac 1",
        ".nodeset v(g)={vcom} v(n)={vcom}",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
        "let index = 0",
        f"while index < {levels}",
        f"  let level = {-SPAN} + index * {STEP}",
        f"  alter vtarget dc = {vdd / 2} + level",
        "  op",
    ]
    fields = ["$&level", "$&v(g)", "$&v(n)", "$&i(vcore)", "$&i(vaux)"]
    for name in working:
        lines.append(f"  let margin_{name} = abs({probe('xdut', name, kinds[name], 'vds')}) - abs({probe('xdut', name, kinds[name], 'vdss')})")
        fields.append(f"$&margin_{name}")
    lines += [
        '  echo "point ' + " ".join(fields) + '"',
        "  ac lin 1 10 10",
        "  let gain = mag(v(n) / v(g))",
        '  set gain_text = "$&gain"',
        "  ac dec 50 1e3 1e9",
        "  let gain_db = db(v(n) / v(g))",
        "  meas ac unity when gain_db=0 cross=1",
        '  echo "small_signal $&level $gain_text $&unity"',
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trip_deck(topology, size, corner):
    vdd = CORNERS[corner][2]
    text, _, _, _, biases = circuit(topology, size, corner)
    lines = [
        "core trip point",
        text,
        f"xtrip trip trip vdd core aux {biases} amplifier",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
        f"dc vsupply {vdd - SUPPLY_STEP} {vdd + SUPPLY_STEP} {SUPPLY_STEP}",
        f"let vm_supply = (v(trip)[2] - v(trip)[0]) / {2 * SUPPLY_STEP}",
        "let vm = v(trip)[1]",
        "let core_current = i(vcore)[1]",
        "let aux_current = i(vaux)[1]",
        "let mirror_current = i(vmirror)[1]",
        'echo "trip $&vm $&vm_supply $&core_current $&aux_current $&mirror_current"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(topology, size, corner):
    vdd = CORNERS[corner][2]
    text, _, _, _, biases = circuit(topology, size, corner)
    # G starts at the top of the span and N at the bottom, and a closed transmission gate
    # joins them as S6 does in P1.
    lines = [
        "core auto-zero through a closed switch",
        text,
        f"xdut g n vdd core aux {biases} amplifier",
        f"chold g 0 {HOLD}",
        f"cload n 0 {LOAD}",
        "xswitch_n g vdd n 0 sg13_lv_nmos w=2u l=0.13u ng=1",
        "xswitch_p g 0 n vdd sg13_lv_pmos w=4u l=0.13u ng=1",
        f".ic v(g)={vdd / 2 + SPAN} v(n)={vdd / 2 - SPAN}",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
        f"tran 0.5n {3 * SETTLE_TIME} uic",
        f"meas tran final find v(g) at={3 * SETTLE_TIME}",
        f"meas tran at_end find v(g) at={SETTLE_TIME}",
        'echo "settle $&final $&at_end"',
        f"let error = abs(v(g) - final)",
        "let late = error * 0",
        "let count = length(error)",
        "let index = count - 1",
        "let last = 0",
        "while index > 0",
        f"  if error[index] > {SETTLE_BAND}",
        "    let last = time[index]",
        "    break",
        "  end",
        "  let index = index - 1",
        "end",
        'echo "settled $&last"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def ngspice(deck):
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with tempfile.TemporaryDirectory(prefix="core_sg13g2_") as folder:
        folder = pathlib.Path(folder)
        shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=env, timeout=1800)
    return result.stdout + result.stderr


def tagged(output, tag, count):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise RuntimeError(f"unparsed line: {line}")
            rows.append([float(word) for word in words[1:]])
    return rows


def measure(topology, size, corner):
    _, _, vdd = CORNERS[corner]
    working = TOPOLOGIES[topology]["build"](size)[2]
    sweep = ngspice(sweep_deck(topology, size, corner))
    points = tagged(sweep, "point", 5 + len(working))
    small = tagged(sweep, "small_signal", 3)
    levels = round(2 * SPAN / STEP) + 1
    if len(points) != levels or len(small) != levels:
        raise RuntimeError(f"{topology} {corner}: {len(points)} points, {len(small)} AC runs\n{sweep[-3000:]}")
    for point in points:
        if abs(point[2] - (vdd / 2 + point[0])) > 1e-3:
            raise RuntimeError(f"{topology} {corner}: the servo left N at {point[2]} V")
    trip_output = ngspice(trip_deck(topology, size, corner))
    trip = tagged(trip_output, "trip", 5)
    settle_output = ngspice(settle_deck(topology, size, corner))
    settle = tagged(settle_output, "settle", 2)
    settled = tagged(settle_output, "settled", 1)
    if len(trip) != 1 or len(settle) != 1 or len(settled) != 1:
        raise RuntimeError(f"{topology} {corner}: no trip or settling figure\n{trip_output[-2000:]}{settle_output[-2000:]}")
    vm, vm_supply, core_current, aux_current, mirror_current = trip[0]
    gains = [signal[1] for signal in small]
    gms = [2 * math.pi * signal[2] * LOAD for signal in small]
    margins = [min(point[5:]) for point in points]
    worst = min(range(levels), key=lambda index: margins[index])
    lowest = min(range(levels), key=lambda index: gains[index])
    return {
        "topology": topology, "corner": corner, "vdd": vdd,
        "gain_min": gains[lowest], "gain_min_at": points[lowest][0],
        "gain_low": gains[0], "gain_vcom": gains[levels // 2], "gain_high": gains[-1],
        "gm_vcom": gms[levels // 2], "gm_min": min(gms),
        "core": core_current, "aux": aux_current, "mirror": mirror_current,
        "vm": vm, "vm_offset": vm - vdd / 2, "vm_supply": vm_supply,
        "margin": margins[worst], "margin_at": points[worst][0],
        "margin_device": working[min(range(len(working)), key=lambda index: points[worst][5 + index])],
        "azero_error": settle[0][1] - vm, "azero_time": settled[0][0],
        "gains": gains,
    }


# DC CHECK
# The AC gain at VCOM is compared once with the slope of a DC sweep of G around the
# operating point that the servo found.
def dc_check(topology, corner):
    size = TOPOLOGIES[topology]["size"]
    vdd = CORNERS[corner][2]
    tight = ".options reltol=1e-7 vntol=1e-10 gmin=1e-15"
    servo = sweep_deck(topology, size, corner).replace(".options reltol=1e-6 vntol=1e-7 gmin=1e-15", tight)
    servo = servo.split(".control")[0] + ".control\nset numdgt=15\nop\necho \"input $&v(g) $&v(n)\"\n.endc\n.end\n"
    (input_level, output_level), = tagged(ngspice(servo), "input", 2)
    text, _, _, _, biases = circuit(topology, size, corner)
    step = 5e-6
    deck = "\n".join([
        "core gain from a DC sweep of G",
        text,
        f"xdut g n vdd core aux {biases} amplifier",
        f"vinput g 0 dc {input_level!r}",
        tight,
        ".control",
        "set numdgt=15",
        f"dc vinput {input_level - step!r} {input_level + step!r} {step!r}",
        "let low = v(n)[0]",
        "let middle = v(n)[1]",
        "let high = v(n)[2]",
        'echo "slope $&low $&middle $&high"',
        ".endc",
        ".end",
    ]) + "\n"
    (low, middle, high), = tagged(ngspice(deck), "slope", 3)
    return output_level, middle, abs(high - low) / (2 * step)


# SIZES
# Width of each finger and length in um, then the finger count.
TOPOLOGIES = {
    "long_nmos": {
        "build": long_nmos,
        "size": {
            "pmos": (3, 1, 2), "pcascode": (8, 1, 4), "ncascode": (8, 4, 4), "nmos": (4, 4, 1),
            "reference": (2, 4, 1), "pdiode": (2, 2, 1), "psource": (2, 2, 1), "ndiode": (2, 8, 1),
        },
    },
    "limited": {
        "build": limited,
        "size": {
            "header": (8, 1, 2), "pmos": (8, 1, 2), "pcascode": (8, 1, 4), "ncascode": (8, 2, 4), "nmos": (1, 2, 1),
            "footer": (8, 1, 2),
            "follower_n": (8, 1, 1), "source_n": (0.5, 4, 1), "amplifier_n": (0.3, 9, 1), "load_n": (0.5, 4, 1),
            "reference": (2, 4, 1), "pdiode": (2, 4, 1), "hdiode": (4, 1, 1), "cdiode": (2, 2, 1),
        },
    },
    "boosted": {
        "build": boosted,
        "size": {
            "pmos": (3.25, 1, 2), "pcascode": (10, 1, 4), "ncascode": (10, 2.5, 4), "nmos": (1, 0.5, 1),
            "follower_n": (10, 1, 4), "source_n": (1, 12, 1), "amplifier_n": (1.5, 12, 1), "load_n": (1, 3, 1),
            "follower_p": (4, 1, 1), "sink_p": (1, 8, 1), "amplifier_p": (6, 4, 1), "load_p": (1, 8, 1),
            "reference": (2, 4, 1), "pdiode": (2, 4, 1),
        },
    },
    "regulated": {
        "build": regulated,
        "size": {
            "pmos": (3, 1, 2), "pcascode": (8, 1, 4), "ncascode": (8, 2, 4), "nmos": (1, 1, 1),
            "amplifier_n": (10, 1, 1), "load_n": (0.5, 4, 1), "amplifier_p": (10, 1, 2), "load_p": (0.5, 4, 1),
            "reference": (2, 4, 1), "pdiode": (2, 4, 1),
        },
    },
}


def report(results):
    print(f"CORE TOPOLOGIES ON SG13G2, output swept over VCOM +-{SPAN} V in {1000 * STEP:.0f} mV steps, "
          f"{1e12 * LOAD} pF on N, mirror fed by {1e6 * IBIAS:.0f} uA, target {TARGET:.0f} V/V")
    print()
    print("GAIN")
    print(f"{'topology':10} {'corner':8} {'lowest V/V':>10} {'at mV':>6} {'low V/V':>8} {'VCOM V/V':>9} {'high V/V':>9} "
          f"{'Gm uS':>6} {'target':>6}")
    for result in results:
        verdict = "met" if result["gain_min"] >= TARGET else "missed"
        print(f"{result['topology']:10} {result['corner']:8} {result['gain_min']:10.0f} {1000 * result['gain_min_at']:+6.0f} "
              f"{result['gain_low']:8.0f} {result['gain_vcom']:9.0f} {result['gain_high']:9.0f} "
              f"{1e6 * result['gm_min']:6.1f} {verdict:>6}")
    print()
    print("TRIP POINT, CURRENTS, SATURATION AND AUTO-ZERO")
    print(f"{'topology':10} {'corner':8} {'VM V':>6} {'-VCOM mV':>8} {'dVM/dVDD':>8} {'core uA':>7} {'aux uA':>6} "
          f"{'mirror uA':>9} {'margin mV':>9} {'device':>9} {'at mV':>6} {'AZ error mV':>11} {'AZ ns':>6}")
    for result in results:
        print(f"{result['topology']:10} {result['corner']:8} {result['vm']:6.3f} {1000 * result['vm_offset']:+8.0f} "
              f"{result['vm_supply']:8.3f} {1e6 * abs(result['core']):7.1f} {1e6 * abs(result['aux']):6.1f} "
              f"{1e6 * abs(result['mirror']):9.1f} {1000 * result['margin']:+9.0f} {result['margin_device']:>9} "
              f"{1000 * result['margin_at']:+6.0f} {1e3 * result['azero_error']:+11.4f} {1e9 * result['azero_time']:6.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--topology", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--check", action="store_true", help="compare the AC gain at VCOM with a DC sweep")
    arguments = parser.parse_args()
    topologies = arguments.topology or list(TOPOLOGIES)
    corners = arguments.corner or list(CORNERS)
    if arguments.check:
        print("DC CHECK OF THE GAIN AT VCOM")
        for topology in topologies:
            for corner in corners:
                servo_level, swept_level, slope = dc_check(topology, corner)
                print(f"{topology} {corner}: N at {servo_level:.6f} V under the servo and {swept_level:.6f} V "
                      f"in the DC sweep, slope {slope:.0f} V/V")
        return
    jobs = [(topology, TOPOLOGIES[topology]["size"], corner) for topology in topologies for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: measure(*job), jobs))
    report(results)
    print()
    print("SIZES (finger width um, length um, fingers)")
    for topology in topologies:
        print(f"{topology}: " + ", ".join(f"{name} {width}/{length} x{fingers}"
                                          for name, (width, length, fingers) in TOPOLOGIES[topology]["size"].items()))


if __name__ == "__main__":
    main()
