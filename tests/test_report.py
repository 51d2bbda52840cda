# ---------------------------------------------------------------------------
# test_report.py    sign-off report figures against hand values
# ---------------------------------------------------------------------------

import pytest

from ucpathage import devices, report


def arcs_report(items, verdict="OPEN"):
    return {
        "name": "lpflow_ci",
        "verdict": verdict,
        "figures": {"kit_median_error_tt_025C_1v80_plain_pct": {"value": 18.25}},
        "checks": {
            "arcs": {"status": "pass", "items": items},
            "liberty": {"status": "open", "items": [{"name": "tt_n40C_0v60/present", "status": "fail"}]},
        },
    }


def item(name, table, simulated):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": simulated}


# ---------------------------------------------------------------------------
# Worst arc
# ---------------------------------------------------------------------------

def test_arc_error_against_hand_value():
    absolute, relative, simulated, share = report.arc_error(item("a", 103.0, [100.0, 100.0]))
    assert absolute == pytest.approx(3.0)
    assert relative == pytest.approx(0.03)
    assert simulated == 100.0
    assert share == pytest.approx(3.0 / 5.0)


def test_share_of_bound_uses_the_2_ps_floor_below_40_ps():
    _, relative, _, share = report.arc_error(item("a", 21.0, [20.0]))
    assert relative == pytest.approx(0.05)
    assert share == pytest.approx(0.5)


def test_arc_error_takes_the_worse_of_two_simulations_in_both_orders():
    for values in ([100.0, 98.0], [98.0, 100.0]):
        _, relative, simulated, _ = report.arc_error(item("a", 100.0, values))
        assert simulated == 98.0
        assert relative == pytest.approx(2.0 / 98.0)


@pytest.mark.parametrize("by, expected", [("relative", "short"), ("share", "long")])
def test_worst_arc_in_both_orders(by, expected):
    short = item("short", 20.0, [19.0])
    long = item("long", 103.0, [100.0])
    for items in ([short, long], [long, short]):
        (_, worst), count = report.worst_arc(arcs_report(items), by)
        assert worst["name"] == expected
        assert count == 2


def test_arc_without_simulation_fails():
    with pytest.raises(report.ReportError):
        report.arc_error(item("a", 1.0, []))


def test_report_without_delay_items_fails():
    with pytest.raises(report.ReportError):
        report.worst_arc(arcs_report([{"name": "c", "status": "pass"}]))


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------

def test_render_names_command_commit_and_figures():
    text = report.render(arcs_report([item("x/delay/A-X/rise", 103.0, [100.0])]), "signoff/lpflow_ci.toml", "abc123")
    assert "commit abc123" in text
    assert "signoff run signoff/lpflow_ci.toml" in text
    assert "18.2 %" in text
    assert "3.00 % (3.00 ps, 60 % of the bound)" in text
    assert "tt_n40C_0v60/present" in text
    assert "signoff found each of them" in text


def test_render_of_a_failed_run_says_so():
    text = report.render(arcs_report([item("x", 1.0, [1.0])], verdict="FAIL"), "signoff/lpflow_ci.toml", "abc")
    assert "one or more of them is not in" in text


def test_render_without_kit_median_fails():
    broken = arcs_report([item("x", 1.0, [1.0])])
    broken["figures"] = {}
    with pytest.raises(report.ReportError):
        report.render(broken, "signoff/lpflow_ci.toml", "abc")


# ---------------------------------------------------------------------------
# Capacitance report
# ---------------------------------------------------------------------------

# the two-stage path sums 117 and 36 ps against 150 ps whole, +2 %, and the receiver 36 ps against 35 ps
def stage_record(pin, share, passed=True, edge="fall"):
    return {"cell": "inv_8", "pin": pin, "side": 0, "driver": "buf_2", "driver_pin": "A", "slew": 0.0531329,
            "edge": edge, "real_ps": 116.83, "capacitor_ps": 116.78, "error_ps": -0.05, "share": share,
            "passed": passed, "path_ps": 150.0, "sum_ps": 153.0, "table_driver_ps": 117.0, "table_pin_slew": 0.0713,
            "table_receiver_ps": 36.0, "receiver_ps": 35.0, "path_error": 0.02, "path_passed": True,
            "receiver_error": 1.0 / 35.0}


def capacitance_result(records):
    return {"capacitance": [{"cell": "inv_8", "pin": "A", "cap_rise_ff": 18.61, "cap_fall_ff": 13.12,
                             "swing_cap_rise_ff": 17.98, "swing_cap_fall_ff": 17.97}],
            "stages": records}


def test_capacitance_report_names_command_commit_and_values():
    text = report.render_capacitance({"tt_025C_1v80": capacitance_result([stage_record("A", 0.01)])},
                                     "ucpathage characterise --set ci", "abc123")

    assert "`ucpathage characterise --set ci` at commit abc123" in text
    assert "| tt_025C_1v80 | inv_8 | A | 18.610 | 13.120 | 17.980 |" in text
    assert "| fall | 116.83 | 116.78 | -0.05 | 1 % | pass |" in text


def test_capacitance_report_gives_the_worst_stage_in_both_orders():
    low, high = stage_record("A", 0.2, edge="rise"), stage_record("A", 0.9, passed=False)
    for records in ([low, high], [high, low]):
        text = report.render_capacitance({"c": capacitance_result(records)}, "x", "abc")
        assert "| fall | 116.83 | 116.78 | -0.05 | 90 % | miss |" in text
        assert "20 %" not in text


def path_record(error, receiver_error, driver="buf_2", cell="inv_8"):
    return stage_record("A", 0.1) | {"driver": driver, "cell": cell, "path_error": error,
                                     "path_passed": abs(error) <= 0.1, "receiver_error": receiver_error,
                                     "path_ps": 100.0, "sum_ps": 100.0 * (1 + error)}


def test_two_stage_section_gives_the_worst_path_and_receiver_in_both_orders():
    small, large = path_record(0.04, -0.21), path_record(-0.09, 0.05)
    for records in ([small, large], [large, small]):
        text = report.render_capacitance({"c": capacitance_result(records) | {"edge": "buffer_chain"}}, "x", "abc")
        row = next(line for line in text.splitlines() if line.startswith("| c | buffer_chain |"))
        assert "| 2 | 2 |" in row
        assert "| 100.00 | 91.00 | -9.0 % |" in row
        assert row.endswith("| -21.0 % |")


def test_two_stage_section_counts_a_path_past_the_bound():
    records = [path_record(0.101, 0.0), path_record(0.099, 0.0)]
    text = report.render_capacitance({"c": capacitance_result(records)}, "x", "abc")
    assert "| 2 | 1 |" in text
    assert "+10.1 %" in text


def test_two_stage_section_gives_each_named_pair():
    clkbuf, clkinv = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
    records = [path_record(-0.031, -0.071, clkbuf, clkinv), path_record(0.02, 0.01, clkbuf, clkinv)]
    text = report.render_capacitance({"c": capacitance_result(records)}, "x", "abc")
    assert f"| c | {clkbuf} | {clkinv} | 2 | -3.1 % | -7.1 % |" in text
    assert "| c | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0 | not checked | |" \
        in text


def test_capacitance_report_without_stages_fails():
    with pytest.raises(report.ReportError):
        report.render_capacitance({"c": capacitance_result([])}, "x", "abc")
    with pytest.raises(report.ReportError):
        report.render_capacitance({}, "x", "abc")


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

def device_record(quantity, share, reference=2e-6):
    error = share * 0.01 * reference
    return {"vgs": 0.737, "vds": 0.063, "vbs": -0.013, "why": "linear region", "quantity": quantity,
            "ngspice": reference, "table": reference + error, "error": error, "bound": 0.01 * reference,
            "share": share}


def device_result(temperature, records, cached=False):
    return {"session": f"nfet_01v8_w0p42_l0p15_{temperature}C", "label": "nfet_01v8 W = 0.42 um, L = 0.15 um",
            "geometry": "nfet_01v8_w0p42_l0p15", "temperature": temperature, "cached": cached,
            "seconds": 20.0 + temperature / 10, "points": 100, "entry": "x.npz", "records": records}


def test_device_tables_report_names_worst_and_time():
    grid = devices.Grid.standard(3.0)
    results = [device_result(-40, [device_record("id", 0.12), device_record("qg", 0.3, 4e-16)]),
               device_result(25, [device_record("ib", 1.2), device_record("id", 0.05)], cached=True)]
    text = report.render_device_tables(results, grid, "ucpathage tables --set ci", 30.0, 2, "abc123")
    lines = text.splitlines()

    assert "This report was written by `ucpathage tables --set ci` at commit abc123." in lines
    assert any(line.startswith("| nfet_01v8 W = 0.42 um, L = 0.15 um | -40 | 16.0 | gate charge |")
               and "400 aC" in line and "30.0 %" in line and line.endswith("| pass |") for line in lines)
    assert any(line.startswith("| nfet_01v8 W = 0.42 um, L = 0.15 um | 25 | 22.5 (cached) | bulk current |")
               and "120.0 %" in line and line.endswith("| miss |") for line in lines)
    assert "A session took 19.2 s on average and 22.5 s at most." in text
    assert "1 of the tables came from the cache" in text


def test_device_tables_report_of_nothing_fails():
    with pytest.raises(report.ReportError):
        report.render_device_tables([], devices.Grid.standard(3.0), "ucpathage tables", 1.0, 1, "abc123")


def test_engineering_prefixes():
    assert report.engineering(-3.9214e-11, "A") == "-39.214 pA"
    assert report.engineering(1.2e-3, "A") == "1.2 mA"
    assert report.engineering(4e-16, "C") == "400 aC"
    assert report.engineering(5.01e-12, "A", 9.9e-13) == "5010 fA"


def test_device_tables_report_lists_grid_steps():
    text = report.render_device_tables([device_result(25, [device_record("id", 0.1)])],
                                       devices.Grid.standard(3.0), "ucpathage tables", 1.0, 1, "abc123")

    # 5 + 40 + 20 Vds nodes, 20 + 81 + 20 Vgs nodes and 14 + 49 + 36 + 8 Vbs nodes
    assert "| Vds | 0.000 | 3.000 | 5, 25, 100 | 65 |" in text
    assert "| Vgs | -3.000 | 3.000 | 25, 100 | 121 |" in text
    assert "| Vbs | -2.400 | 0.700 | 6.25, 12.5, 25, 100 | 107 |" in text


# ---------------------------------------------------------------------------
# Solver accuracy
# ---------------------------------------------------------------------------

def unseen_record(cell, shares, solver_seconds=5.0):
    point = {"cell": "sky130_fd_sc_hd__" + cell, "related": "A", "supply": 0.66, "temperature": -40.0,
             "slew": 0.015, "load": 0.0147, "ci": True}
    errors = {name: {"ngspice": 2e-9, "solver": 2e-9 * (1 + 0.05 * share), "error": 2e-9 * 0.05 * share,
                     "share": share}
              for name, share in zip(("delay_rise", "delay_fall", "slew_rise", "slew_fall"), shares)}
    return {"point": point, "label": f"{cell} A", "errors": errors, "hold": 1e-8,
            "ngspice_seconds": 2.0, "solver_seconds": solver_seconds, "newton_iterations": 100}


def test_solver_accuracy_report_rows_and_result():
    records = [unseen_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.4, 0.3]),
               unseen_record("lpflow_isobufsrc_4", [0.1, 1.5, 0.2, 0.3])]
    text = report.render_solver_accuracy(records, "ucpathage unseen --set ci", "abc123")
    lines = text.splitlines()

    assert any(line.startswith("| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.015 | 0.0147 | rise slew | 2 ns |")
               and "40.0 %" in line and line.endswith("| pass | 5.0 | 2.0 |") for line in lines)
    assert any(line.startswith("| lpflow_isobufsrc_4 |") and "fall delay" in line and "150.0 %" in line
               and "| miss |" in line for line in lines)
    assert ("The worst of the 8 judged figures is the fall delay of lpflow_isobufsrc_4 A, at 150.0 % of its "
            "bound. 1 figures miss the bound.") in text
    assert "## 3 Benchmark" not in text
    assert "could not be judged" not in text
    assert "ngspice steps at most a 10,000th of the window and the solver at most a 1,000th" in text


def test_solver_accuracy_report_lists_points_not_judged():
    failure = {"point": unseen_record("lpflow_isobufsrc_16", [0.0] * 4)["point"], "label": "lpflow_isobufsrc_16 A",
               "errors": {}, "failure": "solver: a device left its table"}
    records = [failure, unseen_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.4, 0.3])]
    text = report.render_solver_accuracy(records, "ucpathage unseen --set ci", "abc123")

    assert "| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.015 | 0.0147 | not judged | | | | miss | | |" in text
    assert "The worst of the 4 judged figures is the rise slew of lpflow_clkinvkapwr_8 A" in text
    assert "1 points could not be judged, and each counts as a miss." in text
    assert "| lpflow_isobufsrc_16 A | solver: a device left its table |" in text


def test_solver_accuracy_report_names_points_that_run_fresh_only():
    latch = unseen_record("lpflow_inputisolatch_1", [0.1, 0.2, 0.3, 0.4]) | {
        "fresh_only": "sky130_fd_sc_hd__lpflow_inputisolatch_1 has no aged netlist"}
    records = [unseen_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.4, 0.3]), latch]
    text = report.render_solver_accuracy(records, "ucpathage unseen --set ci", "abc123")

    assert "1 points run fresh only, with no aged runs, for the reason below." in text
    assert "| lpflow_inputisolatch_1 A | sky130_fd_sc_hd__lpflow_inputisolatch_1 has no aged netlist |" in text
    assert "fresh only" not in report.render_solver_accuracy(records[:1], "ucpathage unseen --set ci", "abc123")


def aged_record(cell, shares, mission, factor, fall_factor=None):
    """An unseen record with aged shifts, its ngspice delays factor times those of unseen_record."""
    record = unseen_record(cell, shares)
    factors = {"delay_rise": factor, "delay_fall": factor if fall_factor is None else fall_factor}
    for name, entry in record["errors"].items():
        entry["ngspice"] *= factors.get(name, 1.0)
    return record | {"label": f"{cell} A, {mission} shifts of tt_n40C_1v80_aged", "mission": mission,
                     "aged_corner": "tt_n40C_1v80_aged", "largest_shift": 0.0231}


def test_aged_section_gives_shift_change_and_worst_figure():
    fresh = [unseen_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.4, 0.3])]
    aged = [aged_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.3, 0.7], "harsh", 1.25),
            aged_record("lpflow_clkinvkapwr_8", [0.1, 0.2, 0.3, 0.2], "default", 1.0)]
    text = report.render_solver_accuracy(fresh, "ucpathage unseen --set ci", "abc123", aged=aged)
    section = text.split("## 3 Aged points", 1)[1]

    # 2.5 ns against the fresh 2 ns is 0.5 ns slower
    assert ("| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.015 | 0.0147 | harsh, tt_n40C_1v80_aged | 23.1 | +500 ps "
            "| fall slew | 2 ns |") in section
    assert "| default, tt_n40C_1v80_aged | 23.1 | 0 s | rise slew |" in section
    assert ("The worst of the 8 judged figures is the fall slew of lpflow_clkinvkapwr_8 A, harsh shifts of "
            "tt_n40C_1v80_aged, at 70.0 % of its bound. No judged figure misses the bound.") in section
    assert "## 3 Benchmark" not in text


@pytest.mark.parametrize("factors", [(1.1, 0.8), (0.8, 1.1)], ids=["rise_first", "fall_first"])
def test_delay_change_is_the_larger_of_both_edges_in_both_orders(factors):
    fresh = unseen_record("lpflow_clkinvkapwr_8", [0.1] * 4)
    aged = aged_record("lpflow_clkinvkapwr_8", [0.1] * 4, "harsh", *factors)

    # 0.8 times 2 ns is 400 ps faster, past the 200 ps of 1.1 times
    assert report.delay_change(aged, fresh) == pytest.approx(-0.4e-9, rel=1e-12)
    text = report.render_solver_accuracy([fresh], "ucpathage unseen --set ci", "abc123", aged=[aged])
    assert "| 23.1 | -400 ps |" in text


def test_aged_section_with_no_point_judged_still_lists_them():
    fresh = [unseen_record("lpflow_clkinvkapwr_8", [0.1] * 4)]
    failure = {"point": fresh[0]["point"], "label": "lpflow_clkinvkapwr_8 A, harsh shifts of tt_n40C_1v80_aged",
               "errors": {}, "failure": "aged netlist: missing", "mission": "harsh", "aged_corner": "tt_n40C_1v80_aged"}
    text = report.render_solver_accuracy(fresh, "ucpathage unseen --set ci", "abc123", aged=[failure])
    assert "No aged point was judged." in text
    assert "| lpflow_clkinvkapwr_8 A, harsh shifts of tt_n40C_1v80_aged | aged netlist: missing |" in text


def test_aged_point_not_judged_is_listed_as_a_miss():
    fresh = [unseen_record("lpflow_clkinvkapwr_8", [0.1] * 4)]
    failure = {"point": fresh[0]["point"], "label": "lpflow_clkinvkapwr_8 A, harsh shifts of tt_n40C_1v80_aged",
               "errors": {}, "failure": "aged netlist: garbled", "mission": "harsh", "aged_corner": "tt_n40C_1v80_aged"}
    aged = [failure, aged_record("lpflow_clkinvkapwr_8", [1.2, 0.1, 0.1, 0.1], "default", 1.0)]
    text = report.render_solver_accuracy(fresh, "ucpathage unseen --set ci", "abc123", aged=aged)
    section = text.split("## 3 Aged points", 1)[1]
    assert "| harsh, tt_n40C_1v80_aged | | | not judged | | | | miss |" in section
    assert "1 aged points could not be judged, and each counts as a miss." in section
    assert "1 figures miss the bound." in section


def test_benchmark_ratio_against_hand_value():
    benchmark = {"cell": "lpflow_clkinvkapwr_8", "related": "A", "corner": "tt_025C_1v80", "samples": 100,
                 "sigma": 0.02, "seed": 20261219, "ngspice_seconds": 90.0, "solver_seconds": 8.0,
                 "worst_share": 0.25, "steps": 200}
    text = report.render_solver_accuracy([unseen_record("lpflow_clkinvkapwr_8", [0.1] * 4)], "ucpathage unseen",
                                         "abc123", benchmark)

    # 90 s over 8 s
    assert "so the solver is 11.25 times as fast per sample" in text
    assert "The decks step at most a 1,000th of each window and the batch at most a 200th" in text
    assert "is 25.0 % of the bound" in text


# ---------------------------------------------------------------------------
# Corners below 1.80 V
# ---------------------------------------------------------------------------

REFERENCE_FO4 = {"rise": 98.6e-12, "fall": 76.6e-12, "delay": 87.6e-12, "holds": [1e-9, 1e-9], "seconds": 20.0,
                 "runs": 2}


def cost(corner, delay, thread_seconds, by_deck):
    return {
        "corner": corner, "command": "ucpathage characterise --set ci", "commit": "abc123", "slew_scale": 110000.0,
        "fanouts": {corner: {"rise": 0.8 * delay, "fall": 1.2 * delay, "delay": delay, "holds": [1e-5, 1e-5],
                             "seconds": 50.0, "runs": 9},
                    "tt_025C_1v80": REFERENCE_FO4},
        "thread_seconds": thread_seconds, "by_deck": by_deck, "wall_seconds": 400.0, "jobs": 8,
    }


def grid_tables():
    return {"sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X": {"slews": [1, 2, 3], "loads": [1, 2], "passes": 2,
                                                        "worst_midpoint_miss": 0.8, "centres": 3,
                                                        "worst_centre_miss": 0.9, "within_bound": True}}


DECKS = [{"kind": "row", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_4", "seconds": 300.0},
         {"kind": "row", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_16", "seconds": 870.0},
         {"kind": "driver edge", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_16", "seconds": 30.0},
         {"kind": "probe", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_16", "seconds": 40.0},
         {"kind": "stage", "cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "seconds": 60.0}]


def low_report(items):
    signoff = arcs_report(items)
    return report.render_low_supplies({"tt_n40C_0v60": cost("tt_n40C_0v60", 9.72e-6, 1300.0, DECKS)},
                                      {"tt_n40C_0v60": grid_tables()}, signoff, "signoff/lpflow_ci.toml", "def456")


def low_items():
    return [item("sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_n40C_0v60/delay/A-X/rise/on_grid", 10300.0, [10000.0]),
            item("sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_n40C_0v60/slew/A-X/rise/on_grid", 20400.0, [20000.0]),
            item("sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/delay/A-X/rise/on_grid", 50.0, [40.0])]


def test_low_supplies_ratio_share_and_largest_decks_against_hand_values():
    text = low_report(low_items())

    # 9.72 us over 87.6 ps, and 3 % against 5 %
    row = next(line for line in text.splitlines() if line.startswith("| tt_n40C_0v60 | 7776"))
    assert "| 1.1096e+05 | 110000 |" in row
    grid_row = next(line for line in text.splitlines() if "| 3 by 2 |" in line)
    assert grid_row.endswith("| 2 | 0.80 | 3 | 0.90 |")
    arcs_row = next(line for line in text.splitlines() if "delay/A-X" in line)
    assert "| 2 |" in arcs_row and "| 3.00 % | 60 % |" in arcs_row
    assert "`ucpathage characterise --set ci` at commit abc123" in text
    assert "at commit def456" in text


def test_low_supplies_worst_arc_in_both_orders():
    items = low_items()
    for ordered in (items, list(reversed(items))):
        text = low_report(ordered)
        assert "tt_n40C_0v60/delay/A-X/rise/on_grid" in text
        assert "tt_n40C_0v60/slew/A-X/rise/on_grid" not in text


def test_low_supplies_without_items_of_the_corner_fails():
    with pytest.raises(report.ReportError, match="tt_n40C_0v60"):
        low_report(low_items()[2:])


def test_low_supplies_without_corners_fails():
    with pytest.raises(report.ReportError, match="below 1.80 V"):
        report.render_low_supplies({}, {}, arcs_report([]), "signoff/lpflow_ci.toml", "def456")


def test_low_supplies_grid_without_centre_figures_fails():
    tables = grid_tables()
    del tables["sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X"]["worst_centre_miss"]
    with pytest.raises(KeyError):
        report.render_low_supplies({"tt_n40C_0v60": cost("tt_n40C_0v60", 9.72e-6, 1300.0, DECKS)},
                                   {"tt_n40C_0v60": tables}, arcs_report(low_items()), "signoff/lpflow.toml",
                                   "def456")


# ---------------------------------------------------------------------------
# Cost of the corners
# ---------------------------------------------------------------------------

def cost_line(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))


def test_cost_by_kind_share_and_largest_decks_against_hand_values():
    text = report.render_cost({"tt_n40C_0v60": cost("tt_n40C_0v60", 9.72e-6, 1300.0, DECKS)},
                              "ucpathage cost --set ci", "def456")

    # rows 300 + 870, and 1300 s over 700 s
    assert cost_line(text, "tt_n40C_0v60") == (
        "| tt_n40C_0v60 | 0 | 30 | 40 | 1170 | 60 | 0 | 0 | 0 | 1300 | 186 % | 0 | 0 % | 8 | 400 | "
        "row lpflow_isobufsrc_16 870 s, row lpflow_isobufsrc_4 300 s, stage lpflow_clkinvkapwr_8 60 s |")
    assert "1 of 1 corners cost more than the budget of the five cells, and 0 more than the latch's." in text
    assert "`ucpathage characterise --set ci` at commit abc123" in text
    assert "`ucpathage cost --set ci` at commit def456" in text


@pytest.mark.parametrize("order", [0, 1])
def test_cost_of_the_latch_apart_from_the_five_cells(order):
    decks = [{"kind": "row", "cell": "sky130_fd_sc_hd__lpflow_inputisolatch_1", "seconds": 120.0},
             {"kind": "setup search", "cell": "sky130_fd_sc_hd__lpflow_inputisolatch_1", "seconds": 181.0},
             {"kind": "row", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_4", "seconds": 500.0}]
    decks = decks if order == 0 else decks[::-1]
    text = report.render_cost({"tt_025C_1v80": cost("tt_025C_1v80", 8.76e-11, 801.0, decks)}, "c", "d")

    # 301 s of the latch over its 300 s, 500 s of the five cells within 700 s
    assert cost_line(text, "tt_025C_1v80") == (
        "| tt_025C_1v80 | 0 | 0 | 0 | 620 | 0 | 181 | 0 | 0 | 500 | 71 % | 301 | 100 % | 8 | 400 | "
        "setup search lpflow_inputisolatch_1 181 s, row lpflow_inputisolatch_1 120 s |")
    assert "0 of 1 corners cost more than the budget of the five cells, and 1 more than the latch's." in text


@pytest.mark.parametrize("seconds, over", [(700.0, False), (701.0, True)])
def test_cost_just_past_the_budget_names_its_decks(seconds, over):
    decks = [{"kind": "row", "cell": "sky130_fd_sc_hd__lpflow_isobufsrc_4", "seconds": seconds}]
    text = report.render_cost({"tt_025C_1v80": cost("tt_025C_1v80", 8.76e-11, seconds, decks)}, "c", "d")
    assert cost_line(text, "tt_025C_1v80").endswith("| 8 | 400 | row lpflow_isobufsrc_4 "
                                                    f"{seconds:.0f} s |" if over else "| 8 | 400 |  |")


def test_cost_of_corners_in_supply_order():
    costs = {name: cost(name, 1e-9, 600.0, [{"kind": "row", "cell": "c", "seconds": 600.0}])
             for name in ("tt_025C_1v80", "tt_n40C_0v60", "tt_125C_0v75")}
    lines = [line for line in report.render_cost(costs, "c", "d").splitlines() if line.startswith("| tt_")]
    assert [line.split()[1] for line in lines] == ["tt_n40C_0v60", "tt_125C_0v75", "tt_025C_1v80"]


@pytest.mark.parametrize("garble", ["lacks", "kind", "sum"])
def test_garbled_cost_file_fails(garble):
    entry = cost("tt_n40C_0v60", 9.72e-6, 1300.0, DECKS)
    if garble == "lacks":
        del entry["wall_seconds"]
    elif garble == "kind":
        entry["by_deck"] = entry["by_deck"] + [{"kind": "nokind", "cell": "c", "seconds": 0.0}]
    else:
        entry["thread_seconds"] = 1299.0
    with pytest.raises(report.ReportError, match="tt_n40C_0v60"):
        report.render_cost({"tt_n40C_0v60": entry}, "c", "d")


def test_cost_without_corners_fails():
    with pytest.raises(report.ReportError, match="no corner"):
        report.render_cost({}, "c", "d")


def test_cost_report_of_a_corner_without_its_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="run `ucpathage characterise` first, which writes it"):
        report.cost_report(["tt_025C_1v80"], tmp_path, "c", tmp_path / "cost.md")
    assert not (tmp_path / "cost.md").exists()
