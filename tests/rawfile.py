# ---------------------------------------------------------------------------
# rawfile.py   Writes small ASCII raw files for tests
# ---------------------------------------------------------------------------
import numpy


def write(path, columns):
    """columns: {name: array}, time first, in the layout that ngspice writes."""
    names = list(columns)
    data = numpy.column_stack([numpy.asarray(columns[name], dtype=float) for name in names])
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
