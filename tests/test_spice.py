import pytest

from ctank import spice


def test_printed():
    assert spice.printed("c_load = 5.1e-14\n", "c_load") == 5.1e-14
    assert spice.printed("vsg = 1\nc_load = -2.5\n", "c_load") == -2.5
    for text in ("", "c_load = nan\n", "c_load = 5.1e-14f\n", "c_load = 1\nc_load = 2\n",
                 "c_load = 1 2\n"):
        with pytest.raises(spice.SpiceError):
            spice.printed(text, "c_load")


def test_logical_lines():
    text = "x1 a b\n+ c sub\n  + w=1\n* note\nr1 a b 1k\n"
    assert spice.logical_lines(text) == ["x1 a b c sub w=1", "* note", "r1 a b 1k"]


def test_failure_lines():
    log = "Circuit: * model fit: error amplifier alone\nNo. of Data Rows : 10\n"
    assert spice.failure(log) is None
    assert spice.failure(log + "Error on line 3 or its substitute:\n") == "Error on line 3 or its substitute:"
    assert spice.failure("doAnalyses: TRAN:  Timestep too small\n") is not None
    assert spice.failure(log + "vco_seq.vvp: Unable to open input file.\n") is not None


def test_run(tmp_path):
    text = spice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                     "let half = v(b)\nprint half\n.endc\n.end\n", tmp_path, "divider")
    assert spice.printed(text, "half") == pytest.approx(0.75)
    with pytest.raises(spice.SpiceError):
        spice.run("* missing include\n.include nowhere.sp\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
                  tmp_path, "include")
    with pytest.raises(spice.SpiceError):
        spice.run("* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                  tmp_path, "vector")
