"""Model bench: block simulations of pump_core, the model, and a transistor boost run"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.values import read_values
from model.run_model import PERIOD, ModelError, build, read_csv, run, settle_periods

ROOT = Path(__file__).resolve().parent.parent

LOAD_CAP = 10e-12
LOAD_CURRENT = 10e-9
BOOST_PERIODS = 500
CLOCK_START = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_g5v0d10v5)\s+(.*)$")


class BenchError(Exception):
    pass


# ngspice output

def parse_measures(text, names):
    """Values of the named .meas results in ngspice's output; every name must be there and numeric"""
    def number(value):
        # ngspice can follow the value with its window, as in `from= 2e-07 to= 8e-07`
        first = value.split()[0]
        if not re.fullmatch(NUMBER, first):
            raise ValueError(first)
        return float(first)

    wording = {"number": "measure {name} is not a number: {line}",
               "missing": "measures missing from the ngspice output: {names}"}
    return read_values(text, names, convert=number, repeats="last", fold_case=True, source="the ngspice output",
                       wording=wording, error=BenchError)


def run_ngspice(deck, folder):
    """Run one deck in batch mode and return its output; any error stops the bench"""
    print(f"model bench: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|simulation interrupted|timestep too small|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{deck.name} failed: {(bad or ['exit ' + str(result.returncode)])[0].strip()}")
    return output


# block figures

def edge_ratio(node, clock):
    """Stray ratio from a node's and its clock's levels around two edges

    node and clock are ((before_rise, after_rise), (before_fall, after_fall)).
    """
    node_step = abs(node[0][1] - node[0][0]) + abs(node[1][1] - node[1][0])
    clock_step = abs(clock[0][1] - clock[0][0]) + abs(clock[1][1] - clock[1][0])
    if clock_step < 0.5:
        raise BenchError(f"the clock hardly moved ({clock_step:.3f} V over two edges)")
    ratio = node_step / clock_step
    if not 0.5 < ratio < 1.0:
        raise BenchError(f"stray ratio {ratio:.3f} is outside 0.5 to 1")
    return ratio


def drawn_diodes(netlist):
    """Parameters of the drawn D0 (vss to n1) and D1 (n1 to n2) in the extracted pump_core"""
    found = {}
    for line in netlist.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        drain, gate, source, body = match.group(2, 3, 4, 5)
        if drain == "n1" and gate == source == body == "vss":
            found["d0"] = match.group(7)
        elif drain == "n2" and gate == source == body == "n1":
            found["d1"] = match.group(7)
    for name in ("d0", "d1"):
        if name not in found:
            raise BenchError(f"no transfer diode {name.upper()} in the netlist")
    return found


# decks

def stray_deck(header, netlist, vdd, odd):
    """pump_core clocked with the measured nodes floating near their levels and the others held"""
    swing = vdd / 2 + 0.4
    if odd:
        floating = {"n1": swing, "n3": swing + 6.0}
        held = {"n2": swing + vdd + 0.6, "n4": swing + 2 * vdd + 4.0, "out": swing + 2 * vdd + 4.0}
    else:
        floating = {"n2": swing + 0.6, "n4": swing + vdd + 5.0}
        held = {"n1": 0.0, "n3": swing + vdd + 1.2, "out": swing + 2 * vdd + 5.0}
    levels = {**floating, **held}
    plates = {"c3mid": levels["n3"] / 2, "c4low": levels["n4"] / 3, "c4high": 2 * levels["n4"] / 3}
    lines = [
        f"* pump_core stray ratios, {'odd' if odd else 'even'} nodes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/dnw_junctions.sp",
        "",
        "* supply and ck with the shifter's few-ns edges",
        f"Vvdd vdd 0 {vdd}",
        f"Vclock ck 0 PULSE(0 {vdd} 1u 3n 3n {PERIOD / 2 - 3e-9} {PERIOD})",
        "Vhold hold 0 0",
        "XDUT ck hold 0 out n1 n2 n3 n4 c3mid c4low c4high vdd 0 pump_core",
        "xjunctions n1 n2 n3 n4 c3mid c4low c4high 0 dnw_junctions",
        "",
        "* measured nodes float through 1 Gohm, the others are held so that no diode conducts",
    ]
    for node, level in floating.items():
        lines += [f"Vlevel_{node} level_{node} 0 {level:.3f}", f"Rlevel_{node} level_{node} {node} 1g"]
    for node, level in held.items():
        lines.append(f"Vheld_{node} {node} 0 {level:.3f}")
    # Every clock starts low, so each floating node starts half a swing below its level.
    starts = {node: level - vdd / 2 for node, level in floating.items()}
    initial = " ".join(f"v({node})={level:.3f}" for node, level in {**starts, **plates}.items())
    lines += [
        f".ic {initial}",
        "",
        "* three periods, then a rising and a falling edge of ck",
        ".option method=gear",
        ".tran 1n 20u 0 20n uic",
    ]
    clocks = {"n1": "xdut.phi1s", "n2": "xdut.phi2", "n3": "xdut.phi1", "n4": "xdut.phi2"}
    times = {"rise_before": 15.8e-6, "rise_after": 17.0e-6, "fall_before": 18.3e-6, "fall_after": 19.5e-6}
    for node in floating:
        for signal, name in ((node, node), (clocks[node], f"clock_{node}")):
            for moment, time in times.items():
                lines.append(f".meas tran {name}_{moment} find v({signal}) at={time}")
    lines += [".end", ""]
    return "\n".join(lines), list(floating)


def transfer_deck(header, diodes, vdd):
    """Two pump capacitors and the drawn diodes carrying the stage's charge each period"""
    return "\n".join([
        "* clocked transfer between two pump capacitors",
        f".include {header}",
        "",
        "* two phases at the clock swing, 30 ns apart",
        f"Vphase_a phase_a 0 PULSE(0 {vdd} 1u 10n 10n {PERIOD / 2 - 50e-9} {PERIOD})",
        f"Vphase_b phase_b 0 PULSE(0 {vdd} {1e-6 + PERIOD / 2} 10n 10n {PERIOD / 2 - 50e-9} {PERIOD})",
        "",
        "* D0 from vss into node a, beside node a's deep n-well junction, then D1 into node b",
        f"XD0 a 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 {diodes['d0']}",
        "XJA 0 a sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0",
        "CSWA a 0 4f",
        "XCA a phase_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4",
        f"XD1 b a a a sky130_fd_pr__nfet_g5v0d10v5 {diodes['d1']}",
        "XJB 0 b sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0",
        "CSWB b 0 4f",
        "XCB b phase_b sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4",
        f"ILOAD b 0 {LOAD_CURRENT}",
        "",
        "* one pump capacitor on a 1 V/us ramp, for its capacitance",
        "Vramp ramp 0 PWL(0 0 1u 1)",
        "XCM ramp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4",
        "",
        ".option method=gear",
        ".tran 2n 301u 0 20n uic",
        "",
        "* drops at the end of the last two transfers of each diode",
        ".meas tran a_end_high1 find v(a) at=293.45u",
        ".meas tran b_end_high1 find v(b) at=293.45u",
        ".meas tran a_end_high2 find v(a) at=298.45u",
        ".meas tran b_end_high2 find v(b) at=298.45u",
        ".meas tran a_end_low1 find v(a) at=290.95u",
        ".meas tran a_end_low2 find v(a) at=295.95u",
        ".meas tran ramp_current avg i(Vramp) from=0.2u to=0.8u",
        ".end",
        "",
    ])


def boost_deck(header, netlist, vdd):
    """pump_core from zero into the sensor load, hold low"""
    end = CLOCK_START + BOOST_PERIODS * PERIOD
    return "\n".join([
        "* pump_core boost run from zero",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/dnw_junctions.sp",
        "",
        f"Vvdd vdd 0 {vdd}",
        f"Vclock ck 0 PULSE(0 {vdd} {CLOCK_START} 3n 3n {PERIOD / 2 - 3e-9} {PERIOD})",
        "Vhold hold 0 0",
        "XDUT ck hold 0 out n1 n2 n3 n4 c3mid c4low c4high vdd 0 pump_core",
        "xjunctions n1 n2 n3 n4 c3mid c4low c4high 0 dnw_junctions",
        f"CLOAD out 0 {LOAD_CAP}",
        f"ILOAD out 0 {LOAD_CURRENT}",
        "",
        ".option method=gear",
        f".tran 10n {end} 0 {PERIOD / 50} uic",
        "",
        "* boost level, and the settling to 90 % of it from the first rising edge of ck",
        ".control",
        "run",
        f"meas tran boost_mean avg v(out) from={end - 10 * PERIOD} to={end}",
        "let level_90 = 0.9*boost_mean",
        "meas tran settle_time when v(out)=$&level_90 rise=1",
        f"let transistor_settle = (settle_time - {CLOCK_START})/{PERIOD}",
        "print transistor_settle",
        ".endc",
        ".end",
        "",
    ])


# bench

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # stray ratios and clock swing
    ratios, swings = {}, []
    for odd in (True, False):
        text, nodes = stray_deck(header, netlist, vdd, odd)
        deck = folder / f"strays_{'odd' if odd else 'even'}.sp"
        deck.write_text(text)
        names = [f"{prefix}{node}_{moment}" for node in nodes for prefix in ("", "clock_")
                 for moment in ("rise_before", "rise_after", "fall_before", "fall_after")]
        values = parse_measures(run_ngspice(deck, folder), names)
        for node in nodes:
            level = lambda prefix: ((values[f"{prefix}{node}_rise_before"], values[f"{prefix}{node}_rise_after"]),
                                    (values[f"{prefix}{node}_fall_before"], values[f"{prefix}{node}_fall_after"]))
            ratios[node] = edge_ratio(level(""), level("clock_"))
            if node in ("n2", "n3"):
                clock = level("clock_")
                swings.append((abs(clock[0][1] - clock[0][0]) + abs(clock[1][1] - clock[1][0])) / 2)

    # drops and pump capacitance
    diodes = drawn_diodes(Path(netlist).read_text())
    deck = folder / "transfer.sp"
    deck.write_text(transfer_deck(header, diodes, vdd))
    names = ["a_end_high1", "b_end_high1", "a_end_high2", "b_end_high2", "a_end_low1", "a_end_low2",
             "ramp_current"]
    values = parse_measures(run_ngspice(deck, folder), names)
    drop = (values["a_end_high1"] - values["b_end_high1"] + values["a_end_high2"] - values["b_end_high2"]) / 2
    first_drop = -(values["a_end_low1"] + values["a_end_low2"]) / 2
    capacitance = -values["ramp_current"] * 1e-6
    if not (0.1 < drop < 1.0 and 0.1 < first_drop < 1.0 and 0.5e-12 < capacitance < 2e-12):
        raise BenchError(f"block figures out of range: drop {drop}, first drop {first_drop}, C {capacitance}")

    # transistor boost run
    deck = folder / "boost.sp"
    deck.write_text(boost_deck(header, netlist, vdd))
    values = parse_measures(run_ngspice(deck, folder), ["boost_mean", "transistor_settle"])
    transistor_boost = values["boost_mean"]
    transistor_settle = values["transistor_settle"]

    # model with the block figures
    params = {"a1": ratios["n1"], "a2": ratios["n2"], "a3": ratios["n3"], "a4": ratios["n4"],
              "c": capacitance, "vd0": first_drop, "vd": drop, "vp": sum(swings) / len(swings),
              "cl": LOAD_CAP, "io": LOAD_CURRENT}
    # The model's clock rises first half a period into its run.
    csv = folder / "model_boost.csv"
    try:
        model_boost = run(build(folder / "model"), params, periods=BOOST_PERIODS, csv=csv)["boost_v"]
        model_settle = settle_periods(*read_csv(csv), model_boost, PERIOD / 2)
    except ModelError as error:
        raise BenchError(f"model run failed: {error}") from None

    # figures
    figures = {"a1": params["a1"], "a2": params["a2"], "a3": params["a3"], "a4": params["a4"],
               "c_pf": capacitance * 1e12, "vd0_v": first_drop, "vd_v": drop, "vp_v": params["vp"],
               "cl_pf": LOAD_CAP * 1e12, "io_na": LOAD_CURRENT * 1e9,
               "transistor_boost_v": transistor_boost, "model_boost_v": model_boost,
               "boost_difference_v": model_boost - transistor_boost,
               "boost_error_v": abs(model_boost - transistor_boost),
               "transistor_settle_periods": transistor_settle, "model_settle_periods": model_settle}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
