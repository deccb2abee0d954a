from voudac import crossings


def test_judge():
    assert crossings.judge(0.4, None, 0.5) == "met"
    assert crossings.judge(0.6, None, 0.5) == "missed"
    assert crossings.judge(44, 45, None) == "missed"
    assert crossings.judge(46, 45, None) == "met"
    assert crossings.judge(None, None, 0.5) == "no value"
    assert crossings.judge(float("nan"), None, 0.5) == "no value"


def test_limits_of_the_lock():
    rows = crossings.limits()
    assert rows["pulse.slope_mismatch_pct"][:3] == ("slope", None, 0.5)
    assert rows["loop.pm_deg"][1] == 45
    assert rows["conv.func_errors"][0] == "function"
    assert "model.sndr_db" not in rows


def fake_run(folder, bench, case, text, post=""):
    run = folder / "spec" / bench / case
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    (run / "post.log").write_text(post)


def test_table_judges_each_case(tmp_path):
    fake_run(tmp_path, "pulse", "sf_cold", "", "slope_mismatch_pct = 0.7\nicpt_mismatch_mv = 0.01\n")
    fake_run(tmp_path, "tran", "tt_vin_0.6", "", "code = 3\nfunc_errors = 0\n")
    fake_run(tmp_path, "comp", "fs_cold", "t_dec_ns = garbled\n")
    lines = crossings.table([("cmd", crossings.runs(tmp_path))], crossings.limits())
    text = "\n".join(lines)
    assert "| sf, 1.71 V, -40 C | pulse.slope_mismatch_pct (slope) | 0.7 % | at most 0.5 | missed | 1 |" in text
    assert "pulse.icpt_mismatch_mv (intercept) | 0.01 mV | at most 0.08 | met |" in text
    assert "tran.code (clipped code) | 3 | 0 to 0 | missed |" in text
    assert "tran.func_errors (own) | 0 | at most 0 | met |" in text
    assert "comp.t_dec_ns (comp_delay) | nan ns | at most 60 | no value |" in text
    assert "comp.errors (comp_errors) | none decisions | at most 0 | no value |" in text


def test_missing_group_is_listed(tmp_path):
    missed = crossings.write(tmp_path / "crossings.md", [("cmd", [])], crossings.limits())
    assert missed == ["| | | | | no run | 1 |"]
