# Device voltage ratings and stress

from dataclasses import dataclass

import numpy as np

from measure import MeasureError

HV_FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
# The standard cells' latches use the special 1.8 V NFET, rated as the others.
LV_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
           "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt")
FET_PAIRS = ("g-s", "b-s", "g-b", "d-s", "d-g", "d-b")

# rating table: models, terminal pairs, volts, source
RATINGS = (
    (HV_FETS, ("g-s", "b-s", "g-b"), 5.5, "SKY130 device details, 5.0 V/10.5 V FET"),
    (HV_FETS, ("d-s", "d-g", "d-b"), 10.5, "SKY130 device details, 10.5 V drain of the 5.0 V/10.5 V FET"),
    (("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"), ("c0-c1",), 5.0,
     "SKY130 device details, MiM capacitor"),
    (("sky130_fd_pr__model__parasitic__diode_ps2dn",), ("a-c",), 16.3,
     "kit diode_ps2dn breakdown, lowest corner"),
    (("pw2dn_island",), ("a-c",), 16.38, "kit diode_pw2dn breakdown, for its resistor-free copy"),
    (LV_FETS, FET_PAIRS, 1.95, "SKY130 device details, 1.8 V FETs"),
)


class StressError(MeasureError):
    pass


@dataclass
class Stress:
    device: str
    model: str
    pair: str
    volts: float
    rating: float
    run: str
    time: float

    @property
    def ratio(self):
        return abs(self.volts) / self.rating


def ratings_for(model):
    rows = [(pairs, rating, source) for models, pairs, rating, source in RATINGS if model in models]
    if not rows:
        raise StressError(f"kit device {model} has no row in the rating table")
    return rows


def rating_lines(models):
    lines = []
    for model in sorted(set(models)):
        parts = [f"{rating} V on {' '.join(pairs)} ({source})" for pairs, rating, source in ratings_for(model)]
        lines.append(f"rating {model}: " + ", ".join(parts))
    return lines


def stress_in_run(devices, run, raw):
    """Return one Stress per device and terminal pair, each at its worst point of the run."""
    records = []
    for device in devices:
        for pairs, rating, source in ratings_for(device.model):
            for pair in pairs:
                first, second = pair.split("-")
                if first not in device.terminals or second not in device.terminals:
                    raise StressError(f"{device.name}: {device.model} has no terminal pair {pair}")
                difference = raw.voltage(device.terminals[first]) - raw.voltage(device.terminals[second])
                index = int(np.argmax(np.abs(difference)))
                records.append(Stress(device.name, device.model, pair, float(difference[index]),
                                      rating, run, float(raw.time[index])))
    return records


def worst_stresses(records):
    """Keep the worst run of every device and pair, worst ratio first."""
    worst = {}
    for record in records:
        key = (record.device, record.pair)
        if key not in worst or record.ratio > worst[key].ratio:
            worst[key] = record
    if not worst:
        raise StressError("no device stress to judge")
    return sorted(worst.values(), key=lambda record: record.ratio, reverse=True)


def worst_touching(records, devices, nets, model_names):
    """Worst record among the devices of the given models that have a terminal on any of nets."""
    chosen = {device.name for device in devices
              if device.model in model_names and set(device.terminals.values()) & set(nets)}
    if not chosen:
        raise StressError(f"no {' or '.join(model_names)} device touches {', '.join(nets)}")
    found = [record for record in records if record.device in chosen]
    if not found:
        raise StressError(f"no stress recorded for the devices on {', '.join(nets)}")
    return max(found, key=lambda record: record.ratio)
