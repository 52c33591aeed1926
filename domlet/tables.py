"""Constants and helpers of the characterisation tables, shared by char and its plots."""

import numpy as np

VDD = 1.2
REFERENCE_W = 5.0
TABLE_VDS = 0.6
OFF_WIDTHS = (0.42, 1.0, 5.0)


class CharError(Exception):
    pass


def at_vds(rows, vds=TABLE_VDS):
    keep = np.isclose(rows["vds"], vds, atol=1e-6)
    if not keep.any():
        raise CharError(f"the table has no VDS of {vds:g} V")
    return {name: values[keep] for name, values in rows.items()}
