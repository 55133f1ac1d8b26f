# ----------------------------------------------------------------------------
# tables.py: rows of text set in aligned columns
# ----------------------------------------------------------------------------


def columns(rows, left):
    """Rows of text set in columns, the first `left` aligned left and the rest right."""
    widths = [max(len(row[n]) for row in rows) for n in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) if n < left else text.rjust(width)
                      for n, (text, width) in enumerate(zip(row, widths))).rstrip() for row in rows]
