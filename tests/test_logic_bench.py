import pytest

from vintre import logic_bench

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="test_lane" name="first" />
<testcase classname="test_lane" name="second"><failure message="status 0x0d54 (no window)" /></testcase>
<testcase classname="test_lane" name="third"><skipped /></testcase>
</testsuite></testsuites>"""


def test_results_list_every_case_with_its_outcome(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    found = logic_bench.results(path, "test_lane")
    assert found == [("test_lane.first", True, ""), ("test_lane.second", False, "status 0x0d54 (no window)"),
                     ("test_lane.third", False, "skipped")]


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_garbled_or_empty_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.results(path, "test_lane")


def test_declared_cases_are_read_from_the_module(tmp_path):
    source = tmp_path / "test_cases.py"
    source.write_text("import cocotb\n\n@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def two(dut):\n    pass\n")
    assert logic_bench.declared(source) == ["one", "two"]
