import numpy as np

STEP = 5e-12


def stepped_tank(schedule, amplitude=0.5, common=0.6, step=STEP):
    """schedule: [(code, duration_s, frequency_hz)] -> t, tankp, tankn, [bit0, bit1, bit2] (0/1.8 V)."""
    total = sum(duration for _, duration, _ in schedule)
    t = np.arange(0.0, total, step)
    f = np.zeros_like(t)
    code = np.zeros_like(t, dtype=int)
    start = 0.0
    for c, duration, freq in schedule:
        inside = (t >= start) & (t < start + duration)
        f[inside] = freq
        code[inside] = c
        start += duration
    phase = 2 * np.pi * np.cumsum(f) * step
    vd = amplitude * np.sin(phase)
    bits = [1.8 * ((code >> k) & 1) for k in range(3)]
    return t, common + vd / 2, common - vd / 2, bits


def write_table(path, names, columns):
    """Write columns under a header of names, one row a time point (wrdata with wr_vecnames)."""
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return path


def band_record(path, schedule, prefix="x1", bit_names=("v(b0)", "v(b1)", "v(b2)")):
    t, p, n, bits = stepped_tank(schedule)
    names = ["time", f"v({prefix}.tankp)", f"v({prefix}.tankn)", *bit_names]
    return write_table(path, names, [t, p, n, *bits])
