import random

import pytest

from nudge import bench


def results(calc_small=4.0, calc_large=8.5, sta_small=0.1, sta_large=1.0, theirs=None):
    found = {}
    for family, (low, high) in bench.FAMILIES.items():
        for size, calc_time, sta_time in ((low, calc_small, sta_small), (high, calc_large, sta_large)):
            ours = {("out0", "rise"): 1000.0, ("out0", "fall"): 2000.0}
            found[(family, size)] = {"times": {"calc": [calc_time + 0.5, calc_time, calc_time + 0.2],
                                               "sta": [sta_time, sta_time + 0.1]},
                                     "ours": ours, "theirs": dict(theirs if theirs is not None else
                                                                  {("out0", "rise"): 1001.0,
                                                                   ("out0", "fall"): 1990.0})}
    return found


def test_cost_per_instance_is_the_slope_of_the_least_times():
    text = bench.report(results())
    # chains: (8.5 - 4.0) / 9000 s = 500 us, OpenSTA (1.0 - 0.1) / 9000 = 100 us
    assert "| chain | 500 | 100 | 5.0 | 3.50 | 0.00 |" in text
    # reconvergent: 4.5 s over 90,000 instances
    assert "| reconvergent | 50 | 10 | 5.0 | 3.50 | 0.00 |" in text
    assert "| chain | 1,000 | 4.00 | 0.50 | 0.10 | 0.10 |" in text


def test_worst_difference_keeps_its_sign_in_either_order():
    text = bench.report(results())
    assert "| chain1000 | 2 | +0.201 % | +0.503 % |" in text
    swapped = bench.report(results(theirs={("out0", "rise"): 990.0, ("out0", "fall"): 2001.0}))
    assert "| chain1000 | 2 | +0.480 % | +1.010 % |" in swapped


def test_an_output_edge_that_opensta_did_not_time_fails():
    with pytest.raises(bench.BenchError, match="OpenSTA gave 1 of the 2 output edges"):
        bench.report(results(theirs={("out0", "rise"): 1001.0}))


def test_generator_is_fixed_by_its_seed_and_keeps_loads_in_range(tmp_path):
    one = bench.reconvergent("r", 2000, random.Random(bench.SEED))
    two = bench.reconvergent("r", 2000, random.Random(bench.SEED))
    assert one.lines == two.lines
    reads = [sum(1 for _, _, direction in pins if direction == "I") for net, pins in one.pins.items()
             if net not in one.inputs]
    assert max(reads) <= 2 and len(one.inputs) == bench.LAYER and len(one.outputs) == bench.LAYER
