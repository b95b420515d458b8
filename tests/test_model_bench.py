"""Tests of the model bench's measurements, on recorded and written output."""

import importlib.util
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

# converter at typical: 0.9 V over 1170 fF
GAIN = 0.9 / 1170
OPAMP = {"gain_db_low": 200.0, "gain_db_high": 200.0, "ugf_hz": 45e6}
COMPARATOR = {"signed_offset_mv": -1.5, "decision_ns": 1.2}


def calibration(c0=414.0, unit=12.0, offset=10.0, half=6.0, gain=GAIN):
    """Calibration levels of an ideal converter."""
    return {"c0": c0, "vr1_a": 0.35, "vr2_a": 1.25,
            "va": 0.35 + (c0 + offset) * gain,
            "vb": 0.35 + (c0 + offset - 32 * unit) * gain,
            "vc": 0.35 + (c0 + offset - 32 * unit + 1040) * gain,
            "vd": 0.35 + (c0 + offset - 32 * unit + 1040 + half) * gain}


class Parameters(unittest.TestCase):
    def test_known_answer(self):
        parameters = model.model_parameters(calibration(), OPAMP, COMPARATOR)
        self.assertAlmostEqual(parameters["CF_FF"], 1170.0, places=6)
        self.assertAlmostEqual(parameters["UNIT_FF"], 12.0, places=6)
        self.assertAlmostEqual(parameters["HALF_FF"], 6.0, places=6)
        self.assertAlmostEqual(parameters["OFFSET_FF"], 10.0, places=6)
        self.assertAlmostEqual(parameters["GBW_MHZ"], 45.0)
        self.assertEqual(parameters["CMP_OFFSET_MV"], -1.5)

    def test_negative_offset_and_other_unit(self):
        parameters = model.model_parameters(calibration(unit=9.9, offset=-4.0), OPAMP, COMPARATOR)
        self.assertAlmostEqual(parameters["UNIT_FF"], 9.9, places=6)
        self.assertAlmostEqual(parameters["OFFSET_FF"], -4.0, places=6)

    def test_loop_gain_correction(self):
        # at 60 dB the measured gain is low by 1 / (1 + 1 / (A beta)), and CF comes out right
        opamp = dict(OPAMP, gain_db_low=60.0)
        cal = calibration()
        beta = 1170 / (1170 + 414 + 1040 + 63 * 12 + 6 + model.SNS_FF)
        loss = 1 / (1 + 1 / (1000 * beta))
        for name in ("va", "vb", "vc", "vd"):
            cal[name] = 0.35 + (cal[name] - 0.35) * loss
        parameters = model.model_parameters(cal, opamp, COMPARATOR)
        self.assertAlmostEqual(parameters["CF_FF"], 1170.0, delta=0.05)

    def test_recorded(self):
        log = (CASES / "model_calibration_tt.log").read_text()
        cal = model.parse_measures(log, ["c0", "va", "vr1_a", "vr2_a", "vb", "vc", "vd"])
        parameters = model.model_parameters(cal, dict(OPAMP, gain_db_low=69.12), COMPARATOR)
        self.assertAlmostEqual(parameters["UNIT_FF"], 12.005, places=3)
        self.assertAlmostEqual(parameters["OFFSET_FF"], 10.785, places=3)
        self.assertAlmostEqual(parameters["HALF_FF"], 6.117, places=3)

    def test_no_step(self):
        cal = calibration()
        cal["vc"] = cal["vb"]
        with self.assertRaises(model.MeasureError):
            model.model_parameters(cal, OPAMP, COMPARATOR)

    def test_missing(self):
        cal = calibration()
        del cal["vd"]
        with self.assertRaises(model.MeasureError):
            model.model_parameters(cal, OPAMP, COMPARATOR)

    def test_sweep_code(self):
        parameters = {"OFFSET_FF": 10.0, "UNIT_FF": 12.0}
        self.assertEqual(model.sweep_code(100.0, parameters), 9)
        self.assertEqual(model.sweep_code(600.0, parameters), 51)


class Sweeps(unittest.TestCase):
    def test_recorded_transistors(self):
        levels = model.parse_sweep((CASES / "model_sweep_tt.log").read_text(), 11)
        self.assertEqual(levels[0], 0.352105)
        self.assertEqual(levels[10], 1.15189)

    def test_recorded_model(self):
        levels = model.parse_model((CASES / "model_output_tt.log").read_text(), 11)
        self.assertEqual(levels[0], 0.352106634)
        self.assertEqual(levels[10], 1.152002054)

    def test_out_of_order(self):
        levels = model.parse_sweep("point 1 vout 0.5\npoint 0 vout 0.4\n", 2)
        self.assertEqual(levels, [0.4, 0.5])

    def test_missing_repeated_garbled(self):
        for log in ("point 0 vout 0.4\n",
                    "point 0 vout 0.4\npoint 0 vout 0.4\npoint 1 vout 0.5\n",
                    "point 0 vout 0.4\npoint 1 vout 0.5x\n",
                    "point 0 vout 0.4\npoint 1 vout nan\n"):
            with self.assertRaises(model.MeasureError):
                model.parse_sweep(log, 2)

    def test_failed_simulation(self):
        log = "point 0 vout 0.4\nError: no such vector vsample\npoint 1 vout 0.5\n"
        with self.assertRaises(model.MeasureError):
            model.parse_sweep(log, 2)

    def test_model_without_end(self):
        text = (CASES / "model_output_tt.log").read_text().replace("end of run\n", "")
        with self.assertRaises(model.MeasureError):
            model.parse_model(text, 11)


class Error(unittest.TestCase):
    def test_known_answer(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        shifted = list(transistors)
        shifted[4] += 0.0016
        self.assertAlmostEqual(model.error_pct_fs(shifted, transistors), 0.2, places=9)

    def test_sign_and_order(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        low = list(transistors)
        low[2] -= 0.0008
        low[7] += 0.0004
        self.assertAlmostEqual(model.error_pct_fs(low, transistors), 0.1, places=9)
        high = list(transistors)
        high[2] += 0.0004
        high[7] -= 0.0008
        self.assertAlmostEqual(model.error_pct_fs(high, transistors), 0.1, places=9)

    def test_factor_of_two(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        doubled = [0.35 + 0.16 * k for k in range(11)]
        self.assertGreater(model.error_pct_fs(doubled, transistors), 50)

    def test_failed_sweep(self):
        with self.assertRaises(model.MeasureError):
            model.error_pct_fs([0.35] * 11, [0.35] * 11)
        with self.assertRaises(model.MeasureError):
            model.error_pct_fs([0.35] * 10, [0.35 + 0.08 * k for k in range(11)])


# the written waveform: CLK falls at 2250.5 ns and rises at 2500.5 ns, PH2 rises at 2262.5 ns and
# PH2B falls at 2263 ns, VOUT kicks 20 mV down, slews at 50 V/us to 1.0 V and leaves it 4.008 ns
# after CLK rising
WAVE = CASES / "model_wave_written.txt"


def ramp_wave(vout, clk_fall_ns=1250.5):
    """A waveform at 0.5 ns steps with CLK falling at the given 50% point and VOUT from a function."""
    times = [1200e-9 + 0.5e-9 * index for index in range(400)]
    clk = [1.8 if time * 1e9 < clk_fall_ns - 0.5 else 0.0 if time * 1e9 > clk_fall_ns + 0.5
           else 1.8 * (clk_fall_ns + 0.5 - time * 1e9) for time in times]
    return {"time": times, "v(vout)": [vout(time * 1e9 - clk_fall_ns) for time in times], "v(clk)": clk}


class Waves(unittest.TestCase):
    def test_read(self):
        wave = model.read_wave(WAVE, model.WAVE_COLUMNS)
        self.assertEqual(len(wave["time"]), 561)
        self.assertEqual(wave["v(vout)"][0], 0.35)

    def test_garbled_missing_columns(self):
        with self.assertRaises(model.MeasureError):
            model.read_wave(CASES / "model_wave_garbled.txt", model.WAVE_COLUMNS)
        with self.assertRaises(model.MeasureError):
            model.read_wave(CASES / "model_wave_absent.txt", model.WAVE_COLUMNS)
        with self.assertRaises(model.MeasureError):
            model.read_wave(WAVE, model.SETTLE_COLUMNS)

    def test_crossing(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 0.0, 1.0]
        self.assertAlmostEqual(model.crossing(times, values, 0.25, 0.0, True), 0.25)
        self.assertAlmostEqual(model.crossing(times, values, 0.25, 0.0, False), 1.75)
        self.assertAlmostEqual(model.crossing(times, values, 0.25, 1.0, True), 2.25)
        with self.assertRaises(model.MeasureError):
            model.crossing(times, values, 2.0, 0.0, True)

    def test_interpolate_outside(self):
        with self.assertRaises(model.MeasureError):
            model.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)

    def test_dynamics(self):
        dynamics = model.phase2_dynamics(model.read_wave(WAVE, model.WAVE_COLUMNS), 4, 1.8)
        self.assertAlmostEqual(dynamics["clk_fall_s"], 2250.5e-9, delta=1e-15)
        self.assertAlmostEqual(dynamics["phase_delay_ns"], 12.0, places=6)
        self.assertAlmostEqual(dynamics["slew_v_per_us"], 50.0, places=4)
        self.assertAlmostEqual(dynamics["hold_ns"], 4.008, places=4)
        self.assertAlmostEqual(dynamics["level_v"], 1.0, places=9)

    def test_delay_takes_the_first_gate(self):
        wave = model.read_wave(WAVE, model.WAVE_COLUMNS)
        wave["v(xdut.xcore.ph2b)"] = [1.8 if time < 2261.6e-9 else 0.0 if time > 2262.4e-9 else
                                      1.8 * (2262.4e-9 - time) / 0.8e-9 for time in wave["time"]]
        self.assertAlmostEqual(model.phase2_dynamics(wave, 4, 1.8)["phase_delay_ns"], 11.5, places=6)

    def test_falling_step(self):
        wave = model.read_wave(WAVE, model.WAVE_COLUMNS)
        wave["v(vout)"] = [1.35 - value for value in wave["v(vout)"]]
        self.assertAlmostEqual(model.phase2_dynamics(wave, 4, 1.8)["slew_v_per_us"], 50.0, places=4)

    def test_hold_either_way(self):
        times = [index * 0.5e-9 for index in range(20)]
        falls = [1.0 if time < 4e-9 else 0.9 for time in times]
        rises = [1.0 if time < 4e-9 else 1.1 for time in times]
        self.assertAlmostEqual(model.leaves_band(times, falls, 1e-9, 0.0008), 3.504e-9, delta=1e-15)
        self.assertAlmostEqual(model.leaves_band(times, rises, 1e-9, 0.0008), 3.504e-9, delta=1e-15)
        both = [1.0 if time < 4e-9 else 1.1 if time < 6e-9 else 0.0 for time in times]
        first_down = [1.0 if time < 4e-9 else 0.9 if time < 6e-9 else 2.0 for time in times]
        self.assertAlmostEqual(model.leaves_band(times, both, 1e-9, 0.0008), 3.504e-9, delta=1e-15)
        self.assertAlmostEqual(model.leaves_band(times, first_down, 1e-9, 0.0008), 3.504e-9, delta=1e-15)
        with self.assertRaises(model.MeasureError):
            model.leaves_band(times, [1.0] * 20, 1e-9, 0.0008)

    def test_transistor_settle(self):
        wave = ramp_wave(lambda after: 0.35 + 0.001 * max(after, 0.0))
        levels = model.transistor_settle(wave, 1.8, (30.0, 60.0))
        self.assertAlmostEqual(levels[0], 0.38, places=9)
        self.assertAlmostEqual(levels[1], 0.41, places=9)


# the crossovers of two loop runs at tt-like values
LOOP_PARAMETERS = {"CF_FF": 1170.0, "UNIT_FF": 12.0, "HALF_FF": 6.0, "SNS_FF": 600.0,
                   "LOOP_CX_LOW_FF": 100.0, "LOOP_FC_LOW_MHZ": 23.0,
                   "LOOP_CX_HIGH_FF": 1640.0, "LOOP_FC_HIGH_MHZ": 15.0}


class Settling(unittest.TestCase):
    def test_level_known_answer(self):
        # 0.8 V up, 50 V/us, tau 10 ns, handover at 0.3 V after 10 ns of slewing, corner 2 ns
        # whose part is (0.05 - 0.03) x 10 x 2 / 8 = 0.05 V
        level = model.phase2_level
        self.assertAlmostEqual(level(1.15, 0.35, 14.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0), 0.35)
        self.assertAlmostEqual(level(1.15, 0.35, 19.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0), 0.60)
        self.assertAlmostEqual(level(1.15, 0.35, 24.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0), 0.85)
        self.assertAlmostEqual(level(1.15, 0.35, 34.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0),
                               1.15 - 0.25 / math.e - 0.05 * math.exp(-5))

    def test_level_keeps_the_slope(self):
        level = model.phase2_level
        slope = (level(1.15, 0.35, 24.001, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0)
                 - level(1.15, 0.35, 24.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0)) / 0.001
        self.assertAlmostEqual(slope, 0.05, delta=1e-4)

    def test_level_down_and_small(self):
        level = model.phase2_level
        self.assertAlmostEqual(level(0.35, 1.15, 19.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0), 0.90)
        self.assertAlmostEqual(level(0.35, 1.15, 34.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0),
                               0.35 + 0.25 / math.e + 0.05 * math.exp(-5))
        # 0.2 V does not slew: both exponentials from rest
        self.assertAlmostEqual(level(0.55, 0.35, 24.0, 10.0, 12.0, 2.0, 50.0, 0.6, 2.0),
                               0.55 - 0.2 * (10.0 / math.e - 2.0 * math.exp(-5)) / 8.0)

    def test_crossover(self):
        self.assertAlmostEqual(model.crossover_mhz(LOOP_PARAMETERS, 100.0), 23.0)
        self.assertAlmostEqual(model.crossover_mhz(LOOP_PARAMETERS, 1640.0), 15.0)
        # linear in beta: beta at 600 fF is 1170 / 3132
        beta = [1170 / (1170 + cx + 756 + 6 + 600) for cx in (100.0, 600.0, 1640.0)]
        expected = 23.0 + (beta[1] - beta[0]) / (beta[2] - beta[0]) * (15.0 - 23.0)
        self.assertAlmostEqual(model.crossover_mhz(LOOP_PARAMETERS, 600.0), expected)
        swapped = dict(LOOP_PARAMETERS, LOOP_FC_LOW_MHZ=15.0, LOOP_FC_HIGH_MHZ=23.0)
        self.assertAlmostEqual(model.crossover_mhz(swapped, 100.0), 15.0)

    def test_fit_recovers_known_terms(self):
        samples = [(at, model.phase2_level(1.15, 0.35, at, 1.08 * 10.0, 12.0, 2.5, 60.0, 0.7, 1.8))
                   for at in (20.0 + 0.5 * index for index in range(161))]
        fit = model.fit_settling(samples, 1.15, 0.35, 10.0, 12.0, 60.0)
        self.assertAlmostEqual(fit["SETTLE_LAG_NS"], 2.5, delta=0.02)
        self.assertAlmostEqual(fit["SLEW_END"], 0.7, delta=0.01)
        self.assertAlmostEqual(fit["TAU_SCALE"], 1.08, delta=0.002)
        self.assertAlmostEqual(fit["CORNER_NS"], 1.8, delta=0.05)
        self.assertLess(fit["fit_rms_mv"], 0.05)

    def test_settling_parameters(self):
        # the two settling calibrations with known terms, each at its own Cx
        parameters = dict(LOOP_PARAMETERS)
        cal = {"c0": 414.0, "vr1_a": 0.35}
        steps = []
        for cx, scale, lag, slew, slew_end, corner in ((1070.0, 1.03, 2.6, 68.0, 0.54, 2.1),
                                                       (1826.0, 1.07, 2.9, 66.0, 0.57, 1.3)):
            tau = 1e3 / (2 * math.pi * model.crossover_mhz(parameters, cx))
            samples = [(at, model.phase2_level(1.18, 0.35, at, scale * tau, 12.4, lag, slew, slew_end, corner))
                       for at in (20.0 + 0.5 * index for index in range(161))]
            steps.append((cx, {"slew_v_per_us": slew, "level_v": 1.18}, samples))
        dynamics = {"slew_v_per_us": 70.0, "phase_delay_ns": 12.4, "hold_ns": 6.0, "level_v": 1.18}
        settling = model.settling_parameters(parameters, cal, dynamics, steps, [23.0, 15.0])
        self.assertAlmostEqual(settling["TAU_SCALE_LOW"], 1.03, delta=0.002)
        self.assertAlmostEqual(settling["TAU_SCALE_HIGH"], 1.07, delta=0.002)
        self.assertAlmostEqual(settling["SETTLE_LAG_LOW_NS"], 2.6, delta=0.02)
        self.assertAlmostEqual(settling["SETTLE_LAG_HIGH_NS"], 2.9, delta=0.02)
        self.assertAlmostEqual(settling["SLEW_END_HIGH"], 0.57, delta=0.01)
        self.assertAlmostEqual(settling["CORNER_LOW_NS"], 2.1, delta=0.05)
        self.assertEqual(settling["SLEW_LOW_V_PER_US"], 68.0)
        self.assertEqual(settling["SETTLE_CX_HIGH_FF"], 1826.0)
        self.assertEqual(settling["PHASE_DELAY_NS"], 12.4)
        self.assertEqual(settling["HOLD_NS"], 6.0)
        self.assertEqual(settling["LOOP_FC_HIGH_MHZ"], 15.0)
        with self.assertRaises(model.MeasureError):
            model.settling_parameters(parameters, cal, dict(dynamics, hold_ns=-1.0), steps, [23.0, 15.0])
        with self.assertRaises(model.MeasureError):
            model.settling_parameters(parameters, cal, dynamics, [steps[0], steps[0]], [23.0, 15.0])

    def test_fit_without_samples(self):
        with self.assertRaises(model.MeasureError):
            model.fit_settling([(20.0, 0.5)], 1.15, 0.35, 10.0, 12.0, 60.0)

    def test_settling_error(self):
        transistors = [0.95, 1.13, 1.148, 1.1485]
        model_levels = list(transistors)
        model_levels[0] += 0.004
        model_levels[2] -= 0.002
        self.assertAlmostEqual(model.settling_error_pct_fs(model_levels, transistors, 0.8), 0.5, places=9)
        self.assertAlmostEqual(model.settling_error_pct_fs(transistors, model_levels, 0.8), 0.5, places=9)
        swapped = list(transistors)
        swapped[0] -= 0.002
        swapped[2] += 0.004
        self.assertAlmostEqual(model.settling_error_pct_fs(swapped, transistors, 0.8), 0.5, places=9)
        self.assertAlmostEqual(model.settling_error_pct_fs(model_levels, transistors, 0.4), 1.0, places=9)

    def test_settling_error_fails(self):
        with self.assertRaises(model.MeasureError):
            model.settling_error_pct_fs([0.9, 1.0], [0.9], 0.8)
        with self.assertRaises(model.MeasureError):
            model.settling_error_pct_fs([0.9], [0.9], 0.01)

    def test_parse_settle(self):
        output = ("settle 1 at_ns 60.000 vout 1.130000000\nsettle 0 at_ns 30.000 vout 0.950000000\n"
                  "end of run\n")
        self.assertEqual(model.parse_settle(output, 2), [0.95, 1.13])
        for broken in (output.replace("end of run\n", ""), output.replace("1.130000000", "1.13x"),
                       output.replace("settle 1", "settle 0")):
            with self.assertRaises(model.MeasureError):
                model.parse_settle(broken, 2)


class Decks(unittest.TestCase):
    def test_loop_deck(self):
        deck = model.loop_deck("header.spice", "cells.spice", ROOT, 100.0, 0)
        self.assertIn(".param phase=2 cx=100f code=0", deck)
        self.assertNotIn(".param phase=1 cx=1640f code=63", deck)
        self.assertIn(f".include {ROOT / 'benches' / 'fixture.spice'}", deck)
        self.assertIn(f".include {ROOT / 'ip' / 'ridcav.spice'}", deck)

    def test_loop_deck_changed(self):
        with self.assertRaises(model.MeasureError):
            model.loop_deck("header.spice", "cells.spice", CASES / "model_loop_changed", 100.0, 0)

    def test_compile_lacks_keys(self):
        parameters = {name: 1.0 for name in model.MODEL_KEYS if name != "SLEW_END_LOW"}
        with self.assertRaises(model.MeasureError):
            model.compile_model(ROOT, CASES, parameters, 1.8)


if __name__ == "__main__":
    unittest.main()
