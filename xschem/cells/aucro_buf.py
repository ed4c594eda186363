from _devices import inverter

NAME = "aucro_buf"

PINS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out")]


# The true and complement paths are identical and cross-coupled at each level,
# so both output edges come from the crossing of inp and inn.
DEVICES = (
    inverter("1A", "inp", "a", 0.5, 1.0, "input, small load on the ring node")
    + inverter("1B", "inn", "b", 0.5, 1.0, "input, small load on the ring node")
    + inverter("XA", "b", "a", 0.42, 0.42, "weak cross-couple, aligns a and b")
    + inverter("XB", "a", "b", 0.42, 0.42, "weak cross-couple, aligns a and b")
    + inverter("2C", "a", "c", 0.5, 1.0, "second level")
    + inverter("2D", "b", "d", 0.5, 1.0, "second level")
    + inverter("YC", "d", "c", 0.42, 0.42, "weak cross-couple, aligns c and d")
    + inverter("YD", "c", "d", 0.42, 0.42, "weak cross-couple, aligns c and d")
    + inverter("3", "d", "out", 1.0, 2.0, "driver, clock pin plus 20 fF in 200 ps")
    + inverter("3D", "c", "dummy", 1.0, 2.0, "dummy driver, equal load on c and d")
)
