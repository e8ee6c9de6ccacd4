import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, model, noise, printed, response, spectrum, wrdata
from sabrel.errors import MeasureError

OSDI = bench.ROOT / "build" / "osdi" / "sabrel_gm.osdi"
TUNE_CODES = list(range(0, 63, 3)) + [63]
# the parasitic response is fitted to three times the high range's cutoff
F_FIT = 30e6
POINTS = 40
# the cubic is fitted over the full scale, 300 mVpp differential
V_FIT = 0.15
V_SWEEP = 0.2
F_LO = 1e3
F_HI = 2e6
NOISE_PER_DECADE = 50
# full-scale tone, as the hd3 bench drives it
F_TONE = 200e3
PEAK = 0.075
SETTLE_PERIODS = 3
PERIODS = 4
SAMPLES = 4096
# the record's own spacing, as the hd3 bench bounds its step (F43)
MAX_STEP = PERIODS / F_TONE / SAMPLES


def tune_drops(setting):
    """Probes of both mirrors' R_T drops, named as the netlist in use names the nodes."""
    text = setting.netlist.read_text()
    extracted = all(name in text for name in ("x1_a1", "x1_g1", "x1_a2", "x1_g2"))
    node = (lambda name: f"v(xdut.x1_{name})") if extracted else (lambda name: f"v(xdut.x1.{name})")
    return [f"{node('a1')}-{node('g1')}", f"{node('a2')}-{node('g2')}"]


def control_block(control):
    return "\n".join([".options sparse", ".control", "set num_threads=1", bench.stop_limit(), control, ".endc",
                      ".end", ""])


def core_deck(setting, title, code, control):
    # the output ammeters get an ac value too, for the output admittance
    fixture = bench.core_fixture(setting, code)
    for side in ("p", "n"):
        hold = f"vout{side} out{side} cmo 0"
        if hold not in fixture.splitlines():
            raise MeasureError(f"core fixture has no line '{hold}'")
        fixture = fixture.replace(hold, f"vout{side} out{side} cmo dc 0 ac 0")
    return "\n".join([title, f".include {setting.header}", f".include {setting.netlist}", fixture,
                      control_block(control)])


def tune_curve(setting):
    """Gm at 1 kHz and the mean R_T drop of the two mirrors over a spread of codes, in one session."""
    probes = tune_drops(setting)
    lines = []
    for code in TUNE_CODES:
        lines += [bench.alter_code(code, setting.vdd), "op"] + [f"print {probe}" for probe in probes]
        lines += ["ac lin 1 1k 1k", "print mag(v(od))"]
    output = bench.run(setting, "model_tune", core_deck(setting, "gm_core tune curve", 0, "\n".join(lines)))
    found = printed.pairs(output)
    drops = [[value for name, value in found if name == probe] for probe in probes]
    gain = [value for name, value in found if name == "mag(v(od))"]
    if any(len(drop) != len(TUNE_CODES) for drop in drops) or len(gain) != len(TUNE_CODES):
        raise MeasureError(f"model_tune: {[len(drop) for drop in drops]} drops and {len(gain)} gains "
                           f"printed, expected {len(TUNE_CODES)} each")
    # each drop is a - g, negative: the tune source lifts the slave gate
    return -np.mean(drops, axis=0), np.array(gain) / 2


def fit_tune(setting):
    """The unbalanced-mirror relation fitted to the tune curve; returns it and its figures."""
    if setting.temp is None:
        raise MeasureError("SIGNOFF_TEMP unset: the mirror fit needs the corner's temperature")
    u_t = model.thermal_voltage(setting.temp)
    v_t, gm = tune_curve(setting)
    codes = np.array(TUNE_CODES, dtype=float)
    vt_step = float(np.sum(codes * v_t) / np.sum(codes * codes))
    mirror = model.fit_mirror(vt_step * codes, gm, u_t)
    mirror["vt_step"] = vt_step
    mirror["at"] = lambda code: float(model.mirror_gm(vt_step * code, mirror["gm0"], mirror["x_m"],
                                                      mirror["n"], mirror["theta"], u_t))
    figures = {"gm0_us": mirror["gm0"] * 1e6, "mirror_x_m": mirror["x_m"], "mirror_n": mirror["n"],
               "mirror_theta": mirror["theta"], "vt_step_mv": vt_step * 1e3,
               "mirror_residual_pct": mirror["residual"] * 100,
               "vt_step_residual_mv": float(np.max(np.abs(v_t - vt_step * codes))) * 1e3,
               "gm_ratio": mirror["at"](63) / mirror["at"](0)}
    # the same fit with n held to at least 1, a physical slope factor, for what that costs in misfit;
    # the model keeps the free fit
    held = model.fit_mirror(vt_step * codes, gm, u_t, n_min=1.0)
    figures.update({"mirror_n1_n": held["n"], "mirror_n1_x_m": held["x_m"], "mirror_n1_theta": held["theta"],
                    "mirror_n1_residual_pct": held["residual"] * 100})
    for code, value in zip(TUNE_CODES, gm):
        print(f"tune code {code}: drop {float(v_t[TUNE_CODES.index(code)]) * 1e3:.4f} mV, "
              f"gm {value * 1e6:.4f} uS core, {mirror['at'](code) * 1e6:.4f} uS relation", file=sys.stderr)
    return mirror, figures


def core_at_code(setting, code, f_target, tag=""):
    """One gm_core at the code in use: short-circuit Gm(f), admittances, DC transfer and noise.
    tag names the run files apart where two ranges run it side by side, perhaps at one code."""
    stem = f"{tag}_{code}" if tag else f"{code}"
    names = {"gm": f"model_gm_{stem}.txt", "yout": f"model_yout_{stem}.txt",
             "dc": f"model_dc_{stem}.txt", "noise": f"model_noise_{stem}.txt"}
    for name in names.values():
        (setting.folder / name).unlink(missing_ok=True)
    control = "\n".join([
        "set wr_vecnames", "set wr_singlescale",
        f"ac dec {POINTS} 1k {F_FIT * 1.01:.6g}",
        "let gm = v(od) / 2",
        "let iin = -i(ep)",
        f"wrdata {names['gm']} gm iin",
        "set sqrnoise",
        f"noise v(od) vd dec 20 {F_LO:g} {F_HI * 10 ** (1 / 20):.6g}",
        "setplot noise1",
        f"wrdata {names['noise']} inoise_spectrum",
        "unset sqrnoise",
        f"dc vd {-V_SWEEP} {V_SWEEP} 0.005",
        f"wrdata {names['dc']} v(od)",
        "alter vd ac = 0",
        "alter voutp ac = 0.5",
        "alter voutn ac = -0.5",
        # ngspice writes one row for two points this close, so five about the target
        f"ac lin 5 {f_target * 0.98:g} {f_target * 1.02:g}",
        "let yout = -v(od) / 2",
        f"wrdata {names['yout']} yout"])
    output = bench.run(setting, f"model_core_{stem}", core_deck(setting, f"gm_core at code {code}", code, control))
    if "Using SPARSE" not in output:
        raise MeasureError("model_core: ngspice did not use its sparse solver (KLU breaks .noise)")

    ac = wrdata.read(setting.folder / names["gm"], ["frequency", "gm", "iin"])
    f = ac["frequency"].real
    fit = model.fit_response(f, ac["gm"], F_FIT)
    # input admittance at the range's cutoff, per differential volt
    k = int(np.argmin(np.abs(np.log(f / f_target))))
    y_in = ac["iin"][k]
    omega_in = 2 * math.pi * f[k]

    spectrum_in = wrdata.read(setting.folder / names["noise"], ["frequency", "inoise_spectrum"])
    fn = spectrum_in["frequency"].real
    noise_fit = model.fit_noise(fn, spectrum_in["inoise_spectrum"].real, F_LO, F_HI)

    dc = wrdata.read(setting.folder / names["dc"])
    sweep_names = [name for name in dc if name != "v(od)"]
    if "v(od)" not in dc or len(sweep_names) != 1:
        raise MeasureError(f"{names['dc']}: expected a sweep and v(od), found {', '.join(dc)}")
    cubic = model.fit_cubic(dc[sweep_names[0]].real, dc["v(od)"].real / 2, V_FIT)

    out = wrdata.read(setting.folder / names["yout"], ["frequency", "yout"])
    if len(out["yout"]) != 5 or not math.isclose(out["frequency"][2].real, f_target, rel_tol=1e-6):
        raise MeasureError(f"{names['yout']}: expected five points centred on {f_target:g} Hz")
    y_out = out["yout"][2]
    omega = 2 * math.pi * f_target
    return {"response": fit, "noise": noise_fit, "cubic": cubic,
            "g_in": float(y_in.real), "c_in": float(y_in.imag / omega_in),
            "g_out": float(y_out.real), "c_out": float(y_out.imag / omega)}


def card(mirror, code, core):
    # the model's admittances are passive; a negative reading is refused rather than clipped
    for name in ("g_in", "c_in", "g_out", "c_out"):
        if core[name] < 0:
            raise MeasureError(f"core at code {code}: {name} = {core[name]:.4g} is negative, "
                               "which the model cannot take")
    fit = core["response"]
    return {"gm0": mirror["gm0"], "x_m": mirror["x_m"], "n": mirror["n"], "theta": mirror["theta"],
            "vt_step": mirror["vt_step"], "code": code, "a3_a1": core["cubic"]["a3_a1"],
            "c1": fit["c1"], "b1": fit["b1"], "b2": fit["b2"],
            "g_in": core["g_in"], "c_in": core["c_in"],
            "g_out": core["g_out"], "c_out": core["c_out"],
            "s_white": core["noise"]["s_white"], "k_flicker": core["noise"]["k_flicker"]}


def model_deck(setting, title, range_name, code, params, control, source="ac"):
    if not OSDI.is_file():
        raise MeasureError(f"missing {OSDI}: make model compiles it")
    # the filter's four cores become the model; the master, off in manual mode, stays transistors
    top = "\n".join([model.model_top((bench.ROOT / "cells" / "sabrel.sp").read_text()),
                     (bench.ROOT / "cells" / "tune_master.sp").read_text()])
    return "\n".join([title,
                      ".control", f"pre_osdi {OSDI}", ".endc",
                      f".include {setting.header}",
                      f".include {setting.netlist}",
                      top,
                      model.MODEL_CELL.format(card="sabrel_gm_card"),
                      model.model_card("sabrel_gm_card", params),
                      bench.fixture(setting, range_name, code, source=source),
                      control_block(control)])


def model_cutoff(setting, range_name, code, params):
    target = bench.TARGET_HZ[range_name]
    data = f"model_ac_{range_name}.txt"
    (setting.folder / data).unlink(missing_ok=True)
    control = "\n".join(["set wr_vecnames", "set wr_singlescale",
                         f"ac dec 200 {target / 100:g} {target * 10:g}",
                         "let gain = vdb(voutp, voutn)",
                         f"wrdata {data} gain"])
    bench.run(setting, f"model_ac_{range_name}",
              model_deck(setting, f"model filter, {range_name} range", range_name, code, params, control))
    curve = wrdata.read(setting.folder / data, ["frequency", "gain"])
    f, gain = curve["frequency"].real, curve["gain"].real
    return response.cutoff(f, gain), response.peaking_db(f, gain)


def model_noise(setting, code, params):
    data = "model_noise_low.txt"
    (setting.folder / data).unlink(missing_ok=True)
    stop = F_HI * 10 ** (1 / NOISE_PER_DECADE)
    control = "\n".join(["set sqrnoise", "set wr_vecnames", "set wr_singlescale",
                         f"noise v(voutp, voutn) vsp dec {NOISE_PER_DECADE} {F_LO:g} {stop:.6g}",
                         "setplot noise1",
                         f"wrdata {data} onoise_spectrum"])
    output = bench.run(setting, "model_noise_low",
                       model_deck(setting, "model filter noise, low range", "low", code, params, control))
    if "Using SPARSE" not in output:
        raise MeasureError("model_noise: ngspice did not use its sparse solver (KLU breaks .noise)")
    curve = wrdata.read(setting.folder / data, ["frequency", "onoise_spectrum"])
    return noise.integrate_vrms(curve["frequency"].real, np.sqrt(curve["onoise_spectrum"].real), F_LO, F_HI)


def model_record(setting, name, title, code, params, source, settle, capture, samples, max_step):
    """A settled transient of the model filter, low range: the differential output on its exact grid."""
    step = capture / samples
    data = f"{name}.txt"
    (setting.folder / data).unlink(missing_ok=True)
    control = "\n".join(["set wr_vecnames", "set wr_singlescale",
                         "save v(voutp) v(voutn)",
                         f"tran {step!r} {settle + capture!r} {settle!r} {max_step!r}",
                         "linearize v(voutp) v(voutn)",
                         "let vout = v(voutp) - v(voutn)",
                         f"wrdata {data} vout"])
    bench.run(setting, name, model_deck(setting, title, "low", code, params, control, source=source))
    record = wrdata.read(setting.folder / data, ["time", "vout"])
    t = bench.uniform_record(record, settle, step, samples)
    return t, record["vout"][:samples].real


def model_tone(setting, code, params):
    source = (f"sin(0 {PEAK:.6g} {F_TONE:g})", f"sin(0 {-PEAK:.6g} {F_TONE:g})")
    t, v = model_record(setting, "model_tone", "model filter, full-scale tone", code, params, source,
                        SETTLE_PERIODS / F_TONE, PERIODS / F_TONE, SAMPLES, MAX_STEP)
    return spectrum.tone_amplitude(t, v, F_TONE), spectrum.hd3_dbc(t, v, F_TONE, PERIODS)


def relation_gm(mirror, u_t, code):
    """Gm of the fitted relation at a code."""
    return float(model.mirror_gm(mirror["vt_step"] * code, mirror["gm0"], mirror["x_m"], mirror["n"],
                                 mirror["theta"], u_t))


def range_part(setting, mirror, range_name):
    """One range: its code, the core's fit there, the model filter's cutoff against the transistors', and
    for the low range the model's noise and full-scale tone; returns the figures, the card and the error."""
    u_t = model.thermal_voltage(setting.temp)
    choice = bench.find_code(setting, range_name)
    code = choice["code"]
    core = core_at_code(setting, code, bench.TARGET_HZ[range_name], tag=range_name)
    params = card(mirror, code, core)
    fc, peaking = model_cutoff(setting, range_name, code, params)
    error = (fc - choice["fc"]) / choice["fc"] * 100
    poles = model.poles_hz(core["response"]["b1"], core["response"]["b2"])
    figures = {
        f"{range_name}_code": code,
        f"{range_name}_fc_transistor_mhz": choice["fc"] / 1e6,
        f"{range_name}_fc_model_mhz": fc / 1e6,
        f"{range_name}_signed_error_pct": error,
        f"{range_name}_peaking_model_db": peaking,
        f"{range_name}_gm_relation_us": relation_gm(mirror, u_t, code) * 1e6,
        f"{range_name}_gm_core_us": core["response"]["g0"] * 1e6,
        f"{range_name}_pole1_mhz": abs(poles[0]) / 1e6,
        f"{range_name}_pole2_mhz": abs(poles[-1]) / 1e6,
        f"{range_name}_zero_mhz": (1 / (2 * math.pi * core["response"]["c1"]) / 1e6
                                   if core["response"]["c1"] != 0 else 0.0),
        f"{range_name}_response_residual_pct": core["response"]["residual"] * 100,
        f"{range_name}_a3_a1_per_v2": core["cubic"]["a3_a1"],
        f"{range_name}_g_out_us": core["g_out"] * 1e6,
        f"{range_name}_c_out_ff": core["c_out"] * 1e15,
        f"{range_name}_c_in_ff": core["c_in"] * 1e15,
        f"{range_name}_g_in_us": core["g_in"] * 1e6,
        f"{range_name}_noise_white_nv": math.sqrt(core["noise"]["s_white"]) * 1e9,
        f"{range_name}_noise_corner_khz": core["noise"]["k_flicker"] / core["noise"]["s_white"] / 1e3,
        f"{range_name}_noise_residual_pct": core["noise"]["residual"] * 100}
    if range_name == "low":
        # dynamic range of the low range: full-scale tone over the model's noise
        noise_vrms = model_noise(setting, code, params)
        amplitude, hd3 = model_tone(setting, code, params)
        figures.update({"noise_uvrms": noise_vrms * 1e6, "full_scale_out_mvpp": 2 * amplitude * 1e3,
                        "hd3_dbc": hd3, "dr_db": 20 * math.log10(amplitude / math.sqrt(2) / noise_vrms)})
    return figures, params, abs(error)


def measure(setting):
    mirror, figures = fit_tune(setting)
    plain = {name: value for name, value in mirror.items() if name != "at"}
    # the two ranges side by side, each a process with its own run files (named by range and code)
    with ProcessPoolExecutor(max_workers=2) as pool:
        parts = {range_name: pool.submit(range_part, setting, plain, range_name) for range_name in ("low", "high")}
        results = {range_name: part.result() for range_name, part in parts.items()}
    errors = []
    for range_name in ("low", "high"):
        part_figures, params, error = results[range_name]
        figures.update(part_figures)
        errors.append(error)
        print(f"{range_name} range: {model.model_card('sabrel_gm_card', params)}", file=sys.stderr)
    figures["f3db_error_pct"] = max(errors)
    return figures


if __name__ == "__main__":
    bench.main(measure)
