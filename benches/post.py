# ==============================================================================
# post.py   figures of the whole-circuit testbenches
# ==============================================================================
#
# Usage: python3 benches/post.py BENCH   (lin_r1 lin_r2 noise settle supply current startup region swing)
# Every bench reads what its deck wrote in $SIGNOFF_DIR and prints nothing unless the
# circuit reached its working state.

import os
import sys

import numpy

import measure

SLOPE = {1: 0.010, 2: 0.005}
PEDESTAL = 0.5
VBG_WINDOW = (1.0, 1.4)
IDD_MIN = 1.5e-3
STEADY = 5e-6
SWING = (0.2, 1.6)


def path(name):
    return os.path.join(measure.folder(), name)


def check_working(vbg, idd=None):
    """Bandgap within its window and bias currents flowing, at every point given."""
    low, high = VBG_WINDOW
    if not len(vbg):
        raise measure.MeasureError("no VBG points to judge the working state by")
    if not numpy.all((vbg >= low) & (vbg <= high)):
        raise measure.MeasureError(f"VBG runs {vbg.min():.3f} to {vbg.max():.3f} V, outside {low} to {high} V")
    if idd is not None and not numpy.all(idd >= IDD_MIN):
        raise measure.MeasureError(f"supply current falls to {idd.min() * 1e3:.3f} mA, so a block is off")


def vectors(name, least):
    """The scale and every vector of a wrdata file of real vectors, at least least of them."""
    table = measure.read_table(path(name))
    if table.shape[0] % 2 or table.shape[0] < 2 * least:
        raise measure.MeasureError(f"{name}: {table.shape[0]} columns, not pairs of at least {least} vectors")
    return measure.real_vectors(path(name), table.shape[0] // 2)


def vce_max(pairs):
    """Largest collector-emitter voltage over vectors given as collector, emitter, collector, ..."""
    if len(pairs) < 2 or len(pairs) % 2:
        raise measure.MeasureError("the VCE vectors do not come in pairs")
    return float(max(numpy.max(pairs[index] - pairs[index + 1]) for index in range(0, len(pairs), 2)))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def lin(number):
    """DC temperature sweep: T, VO, VBG, supply current, then collector and emitter pairs."""
    temperature, swept = vectors(f"lin_r{number}.txt", 3)
    temperature, (output, vbg, idd, *pairs) = measure.rising(temperature, swept, f"lin_r{number}.txt temperature")
    idd = -idd
    check_working(vbg, idd)
    figures = {"nonlin_c": measure.endpoint_nonlinearity(temperature, output),
               "error_c": measure.untrimmed_error(temperature, output, SLOPE[number], PEDESTAL),
               "vo_0c_v": float(numpy.interp(0, temperature, output))}
    if pairs:
        figures["vce_max_v"] = vce_max(pairs)
    return figures


def noise():
    """Slope from two temperatures, then output and input-referred noise, on both ranges."""
    figures, spots = {}, []
    for number in (1, 2):
        temperatures, (output,) = measure.real_vectors(path(f"noise_slope_r{number}.txt"), 1)
        if len(temperatures) != 2:
            raise measure.MeasureError("the slope needs exactly two temperatures")
        slope = (output[1] - output[0]) / (temperatures[1] - temperatures[0])
        if not 0.5 * SLOPE[number] < slope < 2 * SLOPE[number]:
            raise measure.MeasureError(f"range {number} slope is {slope * 1e3:.3f} mV/C, so the circuit is not working")
        frequency, (onoise, inoise) = measure.real_vectors(path(f"noise_r{number}.txt"), 2)
        low = measure.band_noise(frequency, onoise, 0.1, 10)
        figures[f"lf_r{number}_mc"] = low / slope * 1e3
        figures[f"spot_r{number}_nv"] = measure.spot(frequency, inoise, 1e3) * 1e9
        spots.append(figures[f"spot_r{number}_nv"])
    figures["lf_mc"] = figures["lf_r1_mc"]
    figures["spot_nv"] = max(spots)
    return figures


def settle():
    """RANGE 1 to 2 at the first edge and back at the second; worse edge."""
    time, (output, vbg, first, second) = measure.real_vectors(path("settle.txt"), 4)
    edges = [first[-1], second[-1]]
    if not 0 < edges[0] < edges[1] < time[-1]:
        raise measure.MeasureError("the RANGE edges do not lie in order inside the run")

    # The switch edges kick VBG for a few ns, so the working state is judged in the
    # steady windows before each edge and at the end.
    for end in (edges[0], edges[1], time[-1]):
        check_working(vbg[(time > end - STEADY) & (time < end)])
    times, steps = [], []
    for index, edge in enumerate(edges):
        stop = edges[1] if index == 0 else time[-1]
        inside = (time <= stop)
        times.append(measure.settling_time(time[inside], output[inside], edge, 1e-3))
        steps.append(measure.step_size(time[inside], output[inside], edge))
    return {"t_us": max(times) * 1e6, "step_mv": max(abs(step) for step in steps) * 1e3,
            "t_up_us": times[0] * 1e6, "t_down_us": times[1] * 1e6}


def supply():
    """VDD swept 3.0 to 3.6 V on both ranges: VO, VBG, both collectors."""
    figures = {}
    for number in (1, 2):
        vdd, (output, vbg, collector_small, collector_large) = measure.real_vectors(path(f"supply_r{number}.txt"), 4)
        measure.increasing(vdd, "supply sweep")
        if vdd[0] > 3.0001 or vdd[-1] < 3.5999:
            raise measure.MeasureError("the supply sweep does not cover 3.0 to 3.6 V")
        check_working(vbg)
        shift = (output.max() - output.min()) / SLOPE[number]
        figures["shift_c" if number == 1 else "shift_r2_c"] = shift
        if number == 1:
            figures["vbg_shift_mv"] = (vbg.max() - vbg.min()) * 1e3
            figures["collector_shift_mv"] = max(numpy.ptp(collector_small), numpy.ptp(collector_large)) * 1e3
    return figures


def current():
    """Average supply current over the last 50 us of a transient."""
    time, (idd, vbg) = measure.real_vectors(path("current.txt"), 2)
    check_working(vbg[-10:])
    return {"idd_ma": -measure.window_average(time, idd, time[-1] - 50e-6, time[-1]) * 1e3}


def startup():
    """Supply ramp: VO settling after the ramp, error once started, largest VCE."""
    time, (output, vbg, temperature, ramp, *pairs) = vectors("startup.txt", 6)
    ramp = ramp[-1]
    check_working(vbg[-10:])
    vce = vce_max(pairs)
    return {"vo_us": measure.settling_time(time, output, ramp, 1e-3) * 1e6,
            "error_c": abs(output[-1] - (PEDESTAL + SLOPE[1] * temperature[-1])) / SLOPE[1],
            "vce_max_v": vce}


def region():
    """Operating point at the end of a sweep from 27 C: least VDS - VDSAT and the device that sets it."""
    _, (temperature, vbg, idd) = measure.real_vectors(path("region_state.txt"), 3)
    wanted = os.environ.get("SIGNOFF_TEMP")
    if wanted is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set, so the end of the sweep can't be checked")
    if abs(temperature[-1] - float(wanted)) > 0.01:
        raise measure.MeasureError(f"the sweep ends at {temperature[-1]:g} C, not at the run's {wanted} C")
    check_working(vbg[-1:], -idd[-1:])
    rows = measure.device_table(path("region.txt"))
    device, margin = measure.least_margin(rows)
    with open(path("region_margins.txt"), "w") as table:
        for name, kind, vds, vdsat in sorted(rows, key=lambda row: row[2] - row[3]):
            table.write(f"{name:36s} {kind}  vds {vds:8.4f}  vdsat {vdsat:7.4f}  margin {vds - vdsat:8.4f}\n")
    print(f"least margin {margin * 1e3:.1f} mV at {device}, {temperature[-1]:g} C, of {len(rows)} devices")
    return {"margin_v": margin}


def swing():
    """Summer output devices over VO from 0.2 to 1.6 V, on both ranges."""
    worst = None
    for number in (1, 2):
        _, (output, nmos_vds, nmos_vdsat, pmos_vds, pmos_vdsat) = measure.real_vectors(path(f"swing_r{number}.txt"), 5)
        devices = {"xmn2": (nmos_vds, nmos_vdsat), "xmp2": (pmos_vds, pmos_vdsat)}
        device, level, margin = measure.swing_margin(output, devices, *SWING)
        if worst is None or margin < worst[3]:
            worst = (number, device, level, margin)
    number, device, level, margin = worst
    print(f"least margin {margin * 1e3:.1f} mV at {device}, VO {level:.3f} V, range {number}")
    return {"margin_v": margin}


BENCHES = {"lin_r1": lambda: lin(1), "lin_r2": lambda: lin(2), "noise": noise, "settle": settle,
           "supply": supply, "current": current, "startup": startup, "region": region,
           "swing": swing}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    measure.main(BENCHES[sys.argv[1]])
