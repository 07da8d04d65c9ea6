from tileclk import blocks


def test_rows_inside_and_just_outside_the_span_are_dropped():
    vint = 0.38665
    rows = [(0.3800, 1.0, 1.0), (0.3850, 2.0, 2.0), (0.39278, 3.0, 3.0), (0.3940, 4.0, 4.0), (0.3700, 5.0, 5.0)]
    kept = blocks.clear_span(rows, vint)
    assert [row[0] for row in kept] == [0.3940, 0.3700]


def test_rows_below_the_span_are_treated_as_those_above():
    vint = 0.3
    above = blocks.clear_span([(vint + 0.0065, 1.0, 1.0), (vint + 0.0075, 1.0, 1.0)], vint)
    below = blocks.clear_span([(vint - 0.0065, 1.0, 1.0), (vint - 0.0075, 1.0, 1.0)], vint)
    assert len(above) == len(below) == 1
    assert abs(above[0][0] - vint) == abs(below[0][0] - vint)
