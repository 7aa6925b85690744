import pytest

from lavwideband import report


def test_table_widths_follow_the_widest_cell():
    text = report.table(["Cells", "Gain (dB)"], [["2", "11.08"], ["10", 9]])
    assert text.splitlines() == ["=====  =========", "Cells  Gain (dB)", "=====  =========", "2      11.08",
                                 "10     9", "=====  ========="]
    text = report.table(["Ratio", "At"], [["0.645", "low edge, fast"], ["0.65", "x"]])
    assert text == ("=====  ==============\nRatio  At\n=====  ==============\n0.645  low edge, fast\n0.65   x\n"
                    "=====  ==============")


def test_table_refuses_a_short_row():
    with pytest.raises(IndexError):
        report.table(["a", "b"], [["1"]])


def test_parallel_keeps_every_failure_with_its_job():
    def work(job):
        if job == 2:
            raise ValueError("two")
        return job * 10

    found = report.parallel([3, 2, 1], work, 2)
    assert list(found) == [3, 2, 1]
    assert found[3] == (30, None) and found[1] == (10, None)
    assert found[2][0] is None and str(found[2][1]) == "two"
