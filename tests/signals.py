"""Synthetic clocks with known edges for the measurement tests."""


def square(period, duty, stop, vdd=1.8, start=0.0, step=None, edge=None):
    """A clock that rises at start + k period and stays high for duty x period, with linear edges."""
    step = step or period / 200
    edge = edge or period / 1000
    time, value = [], []
    moment = 0.0
    while moment <= stop:
        if moment < start:
            level = 0.0
        else:
            phase = (moment - start) % period
            high = duty * period
            if phase < edge:
                level = vdd * phase / edge
            elif phase < high:
                level = vdd
            elif phase < high + edge:
                level = vdd * (1 - (phase - high) / edge)
            else:
                level = 0.0
        time.append(moment)
        value.append(level)
        moment += step
    return time, value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
