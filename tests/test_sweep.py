from dialtune.sweep import crossing_code, monotonic, sign_changes


def test_one_crossing_rising():
    values = [-0.3, -0.2, -0.05, 0.1, 0.4]
    assert sign_changes(values) == 1
    assert monotonic(values)
    assert crossing_code(values) == 2


def test_turning_back_is_not_monotonic():
    values = [0.1, -0.2, -0.1, 0.2]
    assert sign_changes(values) == 2
    assert not monotonic(values)


def test_both_orders():
    rising = [-0.4, -0.1, 0.2]
    falling = rising[::-1]
    assert monotonic(rising) and monotonic(falling)
    assert crossing_code(rising) == 1
    assert crossing_code(falling) == 2


def test_no_crossing():
    assert sign_changes([0.1, 0.2, 0.3]) == 0
    assert crossing_code([0.1, 0.2, 0.3]) == -1


def test_flat_step_is_not_monotonic():
    assert not monotonic([-0.1, 0.0, 0.0, 0.2])
