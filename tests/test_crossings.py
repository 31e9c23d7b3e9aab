import pytest

from tools import crossings


def report(text_of):
    return crossings.report([(bench, corner, 0, [text_of(bench)]) for bench in crossings.BENCHES
                             for corner in crossings.CORNERS])


def test_merge_replaces_only_the_rerun_bench():
    old = report(lambda bench: f"old {bench}")
    new = crossings.report([("comparator", corner, 1, ["new comparator"]) for corner in crossings.CORNERS])
    merged = crossings.merge(old, new, ["comparator"])
    assert "new comparator" in merged and "old comparator" not in merged
    for bench in crossings.BENCHES:
        if bench != "comparator":
            assert f"old {bench}" in merged
    assert merged.count("\n## ") == len(crossings.BENCHES)


def test_merge_refuses_a_report_without_a_bench():
    old = report(lambda bench: f"old {bench}").replace("## dac", "## dac_gone")
    new = crossings.report([("comparator", corner, 0, ["new"]) for corner in crossings.CORNERS])
    with pytest.raises(ValueError):
        crossings.merge(old, new, ["comparator"])
