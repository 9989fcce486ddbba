import numpy as np
import pytest

from benches.divider import largest_vce, npn_devices, vce_vectors
from snipe.measure import MeasureError

DEVICES = [("xa", "c1", "e1"), ("xb", "c2", "0")]


def table(c1, e1, c2):
    return {"time": np.array([0.0, 1e-9, 2e-9]), "v(c1)": np.array(c1), "v(e1)": np.array(e1),
            "v(c2)": np.array(c2)}


# LARGEST VCE
def test_worst_device_and_time_whichever_comes_first():
    first = table([1.0, 1.6, 1.2], [0.0, 0.0, 0.1], [0.5, 0.9, 1.4])
    assert largest_vce(first, DEVICES) == pytest.approx((1.6, "xa", 1e-9))
    second = table([1.0, 1.2, 1.1], [0.0, 0.1, 0.0], [0.5, 0.9, 1.4])
    assert largest_vce(second, DEVICES) == pytest.approx((1.4, "xb", 2e-9))
    assert largest_vce(second, DEVICES[::-1]) == pytest.approx((1.4, "xb", 2e-9))


def test_missing_or_garbled_vector_fails():
    missing = table([1.0, 1.6, 1.2], [0.0, 0.0, 0.1], [0.5, 0.9, 1.4])
    del missing["v(e1)"]
    with pytest.raises(MeasureError):
        largest_vce(missing, DEVICES)
    garbled = table([1.0, np.nan, 1.2], [0.0, 0.0, 0.1], [0.5, 0.9, 1.4])
    with pytest.raises(MeasureError):
        largest_vce(garbled, DEVICES)
    short = table([1.0, 1.6], [0.0, 0.0], [0.5, 0.9])
    with pytest.raises(MeasureError):
        largest_vce(short, DEVICES)
    with pytest.raises(MeasureError):
        largest_vce(table([1.0] * 3, [0.0] * 3, [0.0] * 3), [])


# DEVICE LIST
def test_devices_are_named_through_the_hierarchy():
    netlist = """.subckt pair a b tail VSS
xl a b tail VSS npn13G2 Nx=1
xr b a
+ tail VSS npn13G2 Nx=2   ; continued
.ends pair
.subckt top VDD VSS in
xtail t in VSS VSS npn13G2 Nx=4
xp o1 o2 t VSS pair
rload o1 VDD 1k
.ends top
"""
    devices = npn_devices(netlist, ["xtop VDDC 0 x top"])
    assert devices == [("xtop.xtail", "xtop.t", "0"), ("xtop.xp.xl", "xtop.o1", "xtop.t"),
                       ("xtop.xp.xr", "xtop.o2", "xtop.t")]
    assert vce_vectors(devices) == "v(xtop.o1) v(xtop.o2) v(xtop.t)"
