"""The sizing output: the drawn sizes of a chip's TIA from the optimiser's end point, every figure
predicted again from direct table lookups, and the records that the netlists and layouts are
drawn from.
"""

import json
import math
from pathlib import Path

import numpy as np

from mictra import record
from mictra import sizing_model as model
from mictra.tia import (BIAS_K, BIAS_NMOS_LENGTH_UM, BIAS_PMOS_LENGTH_UM, CORNERS, FLOOR_REASON, LIMITS, LOADS,
                        RZ_WIDTH_UM, START_KICK, START_PULL_LENGTH_UM, START_PULL_WIDTH_UM, START_SENSE_LENGTH_UM,
                        TABLES, WORST_RES, WORST_TEMP_C, WORST_VDD, SizingError, _fingers, area_parts, design_from,
                        drawn, evaluate, failures, one_thread, optimum, resume, row_values, significant, spec_name,
                        to_physical, worst_case)
from mictra.tia import BIAS_PMOS_UNITS, MIRROR_UNITS, RPPD_MIN_LENGTH_UM, snap, unit_fingers


def device_record(model_name, width_um, length_um, fingers, units=1):
    """A device drawn as `units` equal devices side by side, each of w/units and ng/units."""
    return {"model": model_name, "w_um": round(width_um, 3), "l_um": round(length_um, 3), "ng": int(fingers),
            "units": int(units)}


def devices(design, fixed):
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    return {
        "mirror": device_record(nmos, design.mirror_width_um, design.mirror_length_um,
                                unit_fingers(design.mirror_width_um, MIRROR_UNITS), MIRROR_UNITS),
        "tail": device_record(pmos, design.tail_width_um, BIAS_PMOS_LENGTH_UM, _fingers(design.tail_width_um)),
        "second": device_record(nmos, design.second_width_um, design.second_length_um, _fingers(design.second_width_um)),
        "load": device_record(pmos, design.load_width_um, BIAS_PMOS_LENGTH_UM, _fingers(design.load_width_um)),
        "bias_unit": device_record(nmos, fixed.unit_width_um, BIAS_NMOS_LENGTH_UM, _fingers(fixed.unit_width_um)),
        "bias_k": device_record(nmos, BIAS_K * fixed.unit_width_um, BIAS_NMOS_LENGTH_UM,
                                BIAS_K * _fingers(fixed.unit_width_um), BIAS_K),
        "bias_pmos": device_record(pmos, fixed.pmos_width_um, BIAS_PMOS_LENGTH_UM,
                                   unit_fingers(fixed.pmos_width_um, BIAS_PMOS_UNITS), BIAS_PMOS_UNITS),
        "start_pull": device_record(pmos, START_PULL_WIDTH_UM, START_PULL_LENGTH_UM, 1),
        "start_sense": device_record(nmos, fixed.sense_width_um, START_SENSE_LENGTH_UM, _fingers(fixed.sense_width_um)),
        "start_kick": device_record(nmos, START_KICK[0], START_KICK[1], 1),
    }


def passives(design, kit, segment_length_um):
    def capacitor(side):
        return {"w_um": side, "l_um": side, "c_pf": significant(kit.cmim.capacitance(side, side) * 1e12)}

    return {
        "cc": capacitor(design.cc_side_um),
        "cf": capacitor(design.cf_side_um),
        "rz": zero_resistor(design.rz_length_um, kit, segment_length_um),
    }


def zero_resistor(length_um, kit, segment_length_um):
    """Rz as a series chain of segments no longer than the resistor array's, with the resistance of
    one device of the sized length at 27 C."""
    count = max(1, math.ceil(length_um / segment_length_um - 1e-9))
    resistance = kit.rppd.resistance(RZ_WIDTH_UM, length_um)
    segment = length_um if count == 1 else snap(kit.rppd.length(resistance / count, RZ_WIDTH_UM), RPPD_MIN_LENGTH_UM)
    return {"w_um": RZ_WIDTH_UM, "l_um": segment, "segments": count,
            "r_ohm": significant(count * kit.rppd.resistance(RZ_WIDTH_UM, segment))}


def circuit_record(operation, circuit, chip, context):
    def gmid(device):
        return device.point.gm_id

    return {
        "currents_ua": {"bias_unit": operation.unit * 1e6, "bias_k": operation.k * 1e6,
                        "tail": operation.tail.current * 1e6, "load": operation.load.current * 1e6,
                        "start": operation.pull * 1e6},
        "nodes_v": {"out": chip.vref, "first_a": operation.mirror.point.vgs,
                    "first_b": operation.second.point.vgs, "tail": chip.vref + operation.pair.point.vgs,
                    "pbias": context.vdd - context.bias.vsg_pmos, "nbias": context.bias.vgs_unit},
        "gmid": {"pair": gmid(operation.pair), "mirror": gmid(operation.mirror), "second": gmid(operation.second),
                 "tail": gmid(operation.tail), "load": gmid(operation.load)},
        "gm_us": {"pair": operation.pair.gm * 1e6, "mirror": operation.mirror.gm * 1e6,
                  "second": operation.second.gm * 1e6},
        "noise_nv": {"pair": math.sqrt(2 * operation.pair.noise) / operation.pair.gm * 1e9,
                     "mirror": math.sqrt(2 * operation.mirror.noise) / operation.pair.gm * 1e9},
        "vos_systematic_mv": model.systematic_offset(operation.pair, operation.mirror, operation.mirror_out,
                                                     operation.second) * 1e3,
        "drive_peak_ua": circuit["drive_peak_ua"],
        "drive_swing_v": circuit["drive_swing_v"],
        "slew_tail_ua": circuit["slew_ua"],
        "headroom_v": circuit["headroom"],
    }


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items() if not key.startswith("_")}
    if isinstance(value, float):
        return significant(value)
    return value


def predicted(evaluation, state):
    table = {}
    for corner, (operation, _, figures, circuit) in evaluation.results.items():
        entry = {load: dict(figures[load]) for load in LOADS}
        for load in LOADS:
            entry[load]["in_shares_pa"] = {name: value * 1e12 for name, value in figures[load]["_shares"].items()}
        entry["circuit"] = circuit_record(operation, circuit, state.chip, state.contexts[corner])
        table[corner] = entry
    return rounded(table)


def size(spec, tables_folder=TABLES, limits=LIMITS, found=None):
    """The sizing output of a spec file, as a dict ready for JSON, from a stored optimum where
    one is given and from a fresh optimisation otherwise."""
    with one_thread():
        if found is None:
            found, state = optimum(spec, tables_folder, limits)
            x, run = np.array(found["x"]), found["optimiser"]
        else:
            state, x, run = resume(spec, found, tables_folder, limits)
        design = drawn(design_from(to_physical(x), state))
        evaluation = evaluate(design, state, exact=True)

    # A row set out of reach with the others of its kind may still be met.
    state.out_of_reach = tuple(name for name in state.out_of_reach
                               if state.reasons[name] == FLOOR_REASON
                               or worst_case(state.rows[name], evaluation, state)[3] < 0)
    missed = failures(evaluation, state)
    if missed:
        row, corner, slack = min(missed, key=lambda entry: entry[2])
        raise SizingError(f"the drawn sizes miss {row} at {corner} by {-slack:.3g} of its limit "
                          f"in the direct prediction")

    chip, fixed, kit = state.chip, state.fixed, state.kit
    out_of_reach = {}
    for name in state.out_of_reach:
        row = state.rows[name]
        corner, bound, value, _ = worst_case(row, evaluation, state)
        out_of_reach[name] = {"limits": row.limits, "reason": state.reasons[name], "floor": state.floors[name],
                              "predicted": {bound: row_values(row, evaluation, bound) for bound in row.bounds},
                              "worst": {"corner": corner, "bound": bound, "value": value}}
    return {
        "generated_by": f"mictra size {spec_name(spec)}",
        "chip": chip.name, "kit": chip.kit, "rf_ohm": chip.rf_ohm, "vdd": chip.vdd, "vref": chip.vref,
        "load_pf": chip.load_pf,
        "size": {
            "pair": {"width_um": design.pair_width_um, "length_um": design.pair_length_um,
                     "fingers": design.pair_fingers},
            "rnet": {"segment_width_um": chip.segment_width_um, "segment_length_um": fixed.segment_length_um,
                     "order": fixed.order},
        },
        "devices": devices(design, fixed),
        "passives": passives(design, kit, fixed.segment_length_um),
        "bias": {"k": BIAS_K, "current_ua": significant(state.contexts["tt"].bias.k * 1e6),
                 "segments": fixed.bias_segments},
        "predicted": predicted(evaluation, state),
        "supply_worst": rounded({
            "case": f"{WORST_RES}, {WORST_TEMP_C:g} C, {WORST_VDD:g} V",
            "basis": ("beta multiplier, mirrors and start-up branch solved on the 60 C tables at res_bcs and "
                      "3.6 V, the start-up branch scaled above 3.3 V by the square law"),
            "idd_ua": {mos: value * 1e6 for mos, value in evaluation.worst.items()},
        }),
        "range": rounded({name: dict(figures, held=sorted(state.ranges[name][0]))
                          for name, figures in evaluation.ranges.items()}),
        "area_um2": significant(evaluation.area),
        "area_parts_um2": rounded(area_parts(design, chip, fixed)),
        "out_of_reach": rounded(out_of_reach),
        "floors": rounded(state.floors),
        "optimiser": run,
    }


def read_optimum(path):
    """A stored optimum, refused where it can't be read."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"optimum {path} can't be read: {error}") from error
    if not isinstance(found, dict):
        raise SizingError(f"optimum {path} is not a JSON object")
    return found


def write(spec, out, tables_folder=TABLES, found=None):
    """Size a spec file and write its tia.json, checked as a size record before it is written."""
    result = size(spec, tables_folder, found=found)
    try:
        record.check(result)
    except record.RecordError as error:
        raise SizingError(f"the sizes fail the record check: {error}") from error
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


SUMMARY_FIGURES = ("zt_error_pct", "bw_mhz", "pm_deg", "ugf_mhz", "in_pa", "idd_ua", "vos_mv", "psrr_db",
                   "gbw_mhz", "p2_mhz", "zero_mhz", "cin_pf", "beta_1mhz", "bw_cap_wcs_mhz", "pm_cap_bcs_deg")


def summary(result):
    """The predicted figures as a text table, corners and loads across."""
    columns = [(corner, load) for corner in CORNERS for load in LOADS]
    lines = [f"{result['chip']}: {result['optimiser']['method']}, {result['optimiser']['evaluations']} evaluations, "
             f"area {result['area_um2']:g} um2, supply at {result['supply_worst']['case']} "
             f"{max(result['supply_worst']['idd_ua'].values()):g} uA",
             f"{'figure':16}" + "".join(f"{corner + ' ' + load:>13}" for corner, load in columns)]
    for figure in SUMMARY_FIGURES:
        lines.append(f"{figure:16}" + "".join(f"{result['predicted'][corner][load][figure]:>13g}"
                                             for corner, load in columns))
    lines += out_of_reach_lines(result)
    return "\n".join(lines)


def out_of_reach_lines(result):
    """A line for each row out of reach: its limits, best figure, floor and why."""
    lines = []
    for name, entry in result["out_of_reach"].items():
        limits = ", ".join(f"{bound} {value:g}" for bound, value in entry["limits"].items())
        worst = entry["worst"]
        floors = ", ".join(f"{corner} {value:g}" for corner, value in entry["floor"].items() if value is not None)
        lines.append(f"out of reach: {name} ({limits}), best {worst['value']:.4g} at {worst['corner']}"
                     f"{', floor ' + floors if floors else ''}: {entry['reason']}")
    return lines
