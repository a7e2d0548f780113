import numpy as np


def write_wrdata(path, columns):
    """wrdata layout: a header of names, a complex vector as two same-named columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")
