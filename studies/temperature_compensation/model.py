"""Km over temperature on the sizer's device tables: its factors and the three compensation schemes."""

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dramul import search, sizing, study
from dramul.cell import STACKED

TOP = Path(__file__).resolve().parents[2]
CENTRE = sizing.INPUT_STEPS

# follower gate common mode above the triode's, in table steps (25 mV), as far as the tables reach at 5.0 V
SHIFTS = range(-16, 15)

# follower fingers of the ratio sweep, on the sizes file's finger step
FOLLOWER_FINGERS = np.round(np.arange(5.0, 12.5 + 1e-9, 0.1), 3)

# triode-device load of the ratio-metric output, in triode devices, gate on vdd and source on a VDD/2 reference
LOAD_DEVICES = 8


class ModelError(Exception):
    pass


@dataclass
class Setting:
    """The table model with the locked limits and the sizer's guard bands."""
    limits: object
    bands: dict
    model: object

    @property
    def conditions(self):
        return self.model.conditions

    @property
    def temperatures(self):
        return self.limits.temperatures


def setting(tables=TOP / sizing.TABLES_PATH, characterisation=TOP / sizing.CHARACTERISATION_PATH):
    limits = sizing.load_limits(TOP / sizing.LIMITS_PATH)
    bands = sizing.load_bands(TOP / sizing.BANDS_PATH)
    return Setting(limits, bands, sizing.load_model(limits, tables, characterisation))


def candidate(sizes, segments=None):
    """The sizer's candidate of a sizes file whose devices of each role are alike."""
    triode_w, triode_l, triode_fingers = study.role_size(sizes, "triode")
    follower_w, follower_l, follower_fingers = study.role_size(sizes, "follower")
    return sizing.Candidate(triode_l, round(triode_w / triode_fingers, 6), triode_fingers, follower_l,
                            round(follower_w / follower_fingers, 6), follower_fingers,
                            segments or len(sizes.string("divider_upper")))


def units(model, chosen):
    triode = sizing.unit(model, chosen.triode_length, chosen.triode_finger, chosen.triode_fingers)
    follower = sizing.unit(model, chosen.follower_length, chosen.follower_finger, chosen.follower_fingers)
    return triode, follower


# factors of Km

def factors(model, chosen, shift=0):
    """Kn, A, Km and the remainder c = Km / (4 Kn A) at every condition. Kn is the triode's gm over its Vds at
    the centre of the input square (uCox W/L of a square-law device) and A the slope of the triode's drain
    against y there, from the branch solved 25 mV either side of y = 0."""
    triode, follower = units(model, chosen)
    branch = sizing.solve_branch(model, triode, follower, shift=shift)
    gain = (branch.node[:, CENTRE, CENTRE + 1] - branch.node[:, CENTRE, CENTRE - 1]) / (2 * model.step)
    centre = branch.at(CENTRE, CENTRE)
    point = sizing.small_signal(model, triode, centre, centre.bias.triode)
    kn = point["gm"] / point["vds"]
    km = 1e-6 * sizing.transfer(model, branch, np.zeros(len(model.conditions)), STACKED)["km_ua_per_v2"]
    return {"kn": kn, "a": gain, "km": km, "c": km / (4 * kn * gain), "vds": point["vds"]}


def by_point(conditions, values):
    """values by (corner, vdd, temp)."""
    return {(c.corner, c.vdd, c.temp): float(value) for c, value in zip(conditions, values)}


def temperature_ratios(conditions, values, temperatures, falling=True):
    """Each (corner, vdd): the value at the coldest over the hottest temperature, or largest over least with
    falling=False, as the k_temperature_ratio row takes it."""
    found = by_point(conditions, values)
    ratios = {}
    for corner, vdd in dict.fromkeys((c.corner, c.vdd) for c in conditions):
        series = [found[(corner, vdd, temp)] for temp in temperatures]
        if any(not math.isfinite(v) or v <= 0 for v in series):
            raise ModelError(f"{corner} {vdd:g} V: a value is not finite and positive ({series})")
        ratios[(corner, vdd)] = series[0] / series[-1] if falling else max(series) / min(series)
    return ratios


def worst(ratios):
    """The largest ratio and its (corner, vdd); of equal ratios the first."""
    where, value = max(ratios.items(), key=lambda item: item[1])
    return value, where


# rows with their guard bands

def held(found, limits, bands, conditions=None):
    """The rows missed at the given conditions (all of them without), with the sizer's bands."""
    prediction = found
    if conditions is not None:
        picked = [index for index, condition in enumerate(found.conditions) if condition in conditions]
        prediction = sizing.Prediction(found.candidate, [found.conditions[i] for i in picked],
                                       {name: values[picked] for name, values in found.figures.items()}, found.area)
    checks = search.check(prediction, limits, bands)
    return [name for name, check in checks.items() if not check.met], checks


def k_ratio(conditions, figures, temperatures):
    return temperature_ratios(conditions, figures["km_ua_per_v2"], temperatures, falling=False)


# scheme (a): the follower-to-triode ratio alone

@dataclass
class Sized:
    candidate: object
    ratio: float
    worst: float
    where: tuple
    missed: list


def ratio_sweep(setting, base):
    """Every follower (finger width on the grid, table length) with the triode devices of base."""
    found = []
    for length in setting.model.lengths:
        for finger in FOLLOWER_FINGERS:
            trial = replace(base, follower_length=float(length), follower_finger=float(finger))
            prediction = sizing.predict(setting.model, trial, STACKED)
            missed, _ = held(prediction, setting.limits, setting.bands)
            value, where = worst(k_ratio(setting.conditions, prediction.figures, setting.temperatures))
            found.append(Sized(trial, trial.ratio, value, where, missed))
    return found


def least_ratio(sweep):
    """The least worst k_ratio among sizes that keep every row, and of equal ratios the first."""
    kept = [entry for entry in sweep if not entry.missed]
    if not kept:
        raise ModelError("no follower of the sweep keeps every row with its guard band")
    return min(kept, key=lambda entry: entry.worst)


# scheme (b): the follower's gate common mode against temperature

def room_shift(cold, hot, temperatures):
    """The shift at the middle temperature on the line through the cold and hot shifts, to the table's step."""
    low, room, high = temperatures
    return round(cold + (hot - cold) * (room - low) / (high - low))


@dataclass
class Shifted:
    supplies: tuple
    shifts: tuple           # table steps at each temperature
    worst: float
    where: tuple
    missed: list


def shift_predictions(setting, chosen, shifts=SHIFTS):
    return {shift: sizing.predict(setting.model, chosen, STACKED, shift=shift) for shift in shifts}


def combined(setting, predictions, shifts):
    """One prediction whose figures at each temperature come from that temperature's shift."""
    index = np.array([setting.temperatures.index(c.temp) for c in setting.conditions])
    first = predictions[shifts[0]]
    figures = {name: np.choose(index, [predictions[shift].figures[name] for shift in shifts])
               for name in first.figures}
    return sizing.Prediction(first.candidate, setting.conditions, figures, first.area)


def best_shifts(setting, predictions, supplies):
    """The cold and hot shifts (the room one on their line) with the least worst k_ratio over the supplies that
    keep every row there, or None. Of equal ratios the smaller shifts win."""
    at = [c for c in setting.conditions if c.vdd in supplies]
    best = None
    for cold, hot in itertools.product(predictions, repeat=2):
        if cold > hot:
            continue
        shifts = (cold, room_shift(cold, hot, setting.temperatures), hot)
        if shifts[1] not in predictions:
            continue
        trial = combined(setting, predictions, shifts)
        ratios = {key: value for key, value in k_ratio(setting.conditions, trial.figures,
                                                        setting.temperatures).items() if key[1] in supplies}
        value, where = worst(ratios)
        rank = (round(value, 6), abs(cold) + abs(hot))
        if best is not None and rank >= best[0]:
            continue
        missed, _ = held(trial, setting.limits, setting.bands, at)
        if not missed:
            best = (rank, Shifted(tuple(supplies), shifts, value, where, missed))
    return None if best is None else best[1]


def shift_search(setting, predictions, together=False):
    """The best shifts for each supply on its own, or one set for every supply with together."""
    supplies = tuple(setting.limits.supplies)
    groups = [supplies] if together else [(vdd,) for vdd in supplies]
    found = []
    for group in groups:
        entry = best_shifts(setting, predictions, group)
        if entry is None:
            raise ModelError(f"{', '.join(f'{v:g}' for v in group)} V: no pair of shifts keeps every row with its "
                             "guard band")
        found.append(entry)
    return found


def shift_plan(setting, found):
    """The shifts at every condition, from the search."""
    by_vdd = {vdd: entry.shifts for entry in found for vdd in entry.supplies}
    return np.array([by_vdd[c.vdd][setting.temperatures.index(c.temp)] for c in setting.conditions])


# scheme (c): the output read through a triode-device load

def load_conductance(model, chosen, devices=LOAD_DEVICES):
    """The load's conductance at zero Vds, its gate on vdd and its source at VDD/2, so Vgs = VDD/2."""
    triode, _ = units(model, chosen)
    gates = np.array([round(c.vdd / 2 / model.step) for c in model.conditions])
    return devices * triode.fingers * triode.gather(model, "gds", model.point_of, gates, np.zeros_like(gates))


def load_gain(model, chosen, devices=LOAD_DEVICES):
    """Output volts per V2 of x y: Km over the load's conductance."""
    return factors(model, chosen)["km"] / load_conductance(model, chosen, devices)
