import json
import math
from pathlib import Path

import numpy as np

from kick.errors import KickError
from kick.project import project_file
from kick.spec import KIT, load_corners
from kick.sweep import AXES, AXIS_UNITS, DEVICES, FORMAT, LIMITS, OUT, PER_WIDTH, QUANTITIES, table_name

STENCIL = 4                                     # points per axis: cubic where the axis allows
EDGE = 1e-9                                     # a point this close to the grid's end is on it

_cache = {}


def load(device, corner, folder=None, limits=None):
    """Table of one kit device at one corner from folder/<device>_<corner>.npz."""
    folder = project_file(OUT, folder)
    limits = project_file(LIMITS, limits)
    path = folder / table_name(device, corner)
    if device not in DEVICES:
        raise KickError(path, "device", f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    if not path.is_file():
        known = _corner_names(limits)
        if known is not None and corner not in known:
            raise KickError(path, "corner", f"unknown corner {corner!r}; {limits} has {', '.join(known)}")
        raise KickError(path, "(file)", "missing; kick lut writes it")
    stat = path.stat()
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _cache:
        for stale in [other for other in _cache if other[0] == key[0]]:
            del _cache[stale]
        _cache[key] = Table(path, device, corner)
    return _cache[key]


def _corner_names(limits):
    try:
        return list(load_corners(limits))
    except KickError:
        return None


class Table:
    """gm/ID table of one device at one corner; V and I are magnitudes (V_SG, V_SD, V_BS for the pmos)."""

    def __init__(self, path, device, corner):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        try:
            with np.load(self.path, allow_pickle=False) as data:
                arrays = {name: np.array(data[name]) for name in data.files}
        except Exception as error:
            raise KickError(self.path, "(file)", f"not a table: {error}") from None
        self.meta = self._meta(arrays)
        self.axes = {name: self._axis(arrays, name) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)
        self.data = {}
        for name in QUANTITIES:
            if name not in arrays:
                raise KickError(self.path, name, "missing")
            values = np.asarray(arrays[name])
            if values.shape != shape or values.dtype.kind != "f":
                raise KickError(self.path, name,
                                f"shape {values.shape} {values.dtype}, the axes give {shape}")
            bad = ~np.isfinite(values)
            if bad.any():
                raise KickError(self.path, name, f"not finite at {self._where(np.argwhere(bad)[0])}")
            if (values < 0).any():
                raise KickError(self.path, name, f"negative at {self._where(np.argwhere(values < 0)[0])}")
            self.data[name] = values
        self._coordinates = {name: np.log(axis) if name == "l_um" else axis
                             for name, axis in self.axes.items()}

    def _meta(self, arrays):
        if "meta" not in arrays:
            raise KickError(self.path, "meta", "missing")
        try:
            meta = json.loads(str(arrays["meta"]))
        except (json.JSONDecodeError, TypeError) as error:
            raise KickError(self.path, "meta", f"not JSON: {error}") from None
        if not isinstance(meta, dict):
            raise KickError(self.path, "meta", "not a JSON object")
        corner = meta.get("corner")
        checks = (
            ("meta.format", meta.get("format"), FORMAT),
            ("meta.kit", meta.get("kit"), KIT),
            ("meta.device", meta.get("device"), self.device),
            ("meta.corner.name", corner.get("name") if isinstance(corner, dict) else None, self.corner),
        )
        for field, value, expected in checks:
            if value != expected:
                raise KickError(self.path, field, f"{value!r}, expected {expected!r}")
        return meta

    def _axis(self, arrays, name):
        if name not in arrays:
            raise KickError(self.path, name, "missing axis")
        axis = np.asarray(arrays[name])
        if axis.ndim != 1 or axis.size < 2 or axis.dtype.kind != "f":
            raise KickError(self.path, name, f"not an axis of at least 2 numbers: shape {axis.shape}")
        if not np.all(np.isfinite(axis)):
            raise KickError(self.path, name, "not finite")
        if not np.all(np.diff(axis) > 0):
            raise KickError(self.path, name, "not strictly increasing")
        if name == "l_um" and axis[0] <= 0:
            raise KickError(self.path, name, f"length {axis[0]:g} um is not positive")
        return axis

    def _where(self, index):
        return ", ".join(f"{name}={self.axes[name][i]:g}" for name, i in zip(AXES, index))

    # INPUT CHECKS
    def _number(self, name, value):
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise KickError(self.path, name, f"not a number: {value!r}") from None
        if not np.all(np.isfinite(array)):
            raise KickError(self.path, name, f"not a finite number: {value!r}")
        return array

    def _inside(self, name, value):
        array = self._number(name, value)
        axis = self.axes[name]
        low, high = axis[0], axis[-1]
        unit = AXIS_UNITS[name]
        for bad, side in ((array < low - EDGE, "below"), (array > high + EDGE, "above")):
            if bad.any():
                x = array[bad].flat[0]
                raise KickError(self.path, name, f"{x:g} {unit} is {side} the table's "
                                f"{low:g} to {high:g} {unit}; the tables are never extrapolated")
        return np.clip(array, low, high)

    def _width(self, width_um):
        width = self._number("width_um", width_um)
        if np.any(width <= 0):
            raise KickError(self.path, "width_um", f"must be positive: {width_um!r}")
        return width

    def _quantity(self, quantity):
        if quantity not in QUANTITIES:
            raise KickError(self.path, "quantity",
                            f"unknown quantity {quantity!r}; known: {', '.join(QUANTITIES)}")
        return quantity

    # INTERPOLATION
    def _weights(self, name, x):
        """Indices and Lagrange weights of the STENCIL grid points around each x."""
        nodes = self._coordinates[name]
        x = np.log(x) if name == "l_um" else x
        size = min(STENCIL, len(nodes))
        interval = np.clip(np.searchsorted(nodes, x, side="right") - 1, 0, len(nodes) - 2)
        start = np.clip(interval - (size // 2 - 1), 0, len(nodes) - size)
        index = start[:, None] + np.arange(size)
        points = nodes[index]
        weights = np.ones_like(points)
        for j in range(size):
            for k in range(size):
                if k != j:
                    weights[:, j] *= (x - points[:, k]) / (points[:, j] - points[:, k])
        return index, weights

    def _interpolate(self, quantity, l_um, vgs, vds, vsb):
        checked = (self._inside(name, value) for name, value in zip(AXES, (l_um, vgs, vds, vsb)))
        point = dict(zip(AXES, np.broadcast_arrays(*checked)))
        shape = point["l_um"].shape
        flat = {name: value.ravel() for name, value in point.items()}
        (il, wl), (ig, wg), (id_, wd), (ib, wb) = (self._weights(name, flat[name]) for name in AXES)
        block = self.data[quantity][il[:, :, None, None, None], ig[:, None, :, None, None],
                                    id_[:, None, None, :, None], ib[:, None, None, None, :]]
        values = np.einsum("nabcd,na,nb,nc,nd->n", block, wl, wg, wd, wb)
        return values.reshape(shape)

    # LOOKUP
    def lookup(self, quantity, l_um, vgs, vds, vsb=0.0, width_um=1.0):
        """Interpolated value, scaled to width_um for the per-width quantities (all but vth)."""
        quantity = self._quantity(quantity)
        width = self._width(width_um)
        values = self._interpolate(quantity, l_um, vgs, vds, vsb)
        if quantity in PER_WIDTH:
            values = values * width
        return _plain(values)

    def point(self, l_um, vgs, vds, vsb=0.0, width_um=1.0):
        """Every quantity at one bias, for a device of width_um."""
        return {name: self.lookup(name, l_um, vgs, vds, vsb, width_um) for name in QUANTITIES}

    def gm_id(self, l_um, vgs, vds, vsb=0.0):
        gm = self._interpolate("gm", l_um, vgs, vds, vsb)
        current = self._interpolate("id", l_um, vgs, vds, vsb)
        return _plain(self._ratio(gm, current, "id"))

    def ft(self, l_um, vgs, vds, vsb=0.0):
        """g_m / (2 pi C_gg) in Hz, with C_gg including the overlap and fringe capacitance."""
        gm = self._interpolate("gm", l_um, vgs, vds, vsb)
        cgg = self._interpolate("cgg", l_um, vgs, vds, vsb)
        return _plain(self._ratio(gm, 2 * math.pi * cgg, "cgg"))

    def intrinsic_gain(self, l_um, vgs, vds, vsb=0.0):
        gm = self._interpolate("gm", l_um, vgs, vds, vsb)
        gds = self._interpolate("gds", l_um, vgs, vds, vsb)
        return _plain(self._ratio(gm, gds, "gds"))

    def _ratio(self, top, bottom, name):
        if np.any(bottom <= 0):
            raise KickError(self.path, name, "not positive at the point asked for, so the ratio is undefined")
        return top / bottom

    def vgs_for_current(self, id_a, l_um, vds, vsb=0.0, width_um=1.0):
        """V_GS at which a device of width_um carries id_a.

        At high V_DS the drain leakage (GIDL) makes I_D fall with V_GS near 0 V before it rises,
        so a small current can be met twice; the answer is the crossing on the rising branch,
        the greatest V_GS at which I_D passes id_a.
        """
        from scipy.optimize import brentq

        target = float(self._number("id_a", id_a))
        if target <= 0:
            raise KickError(self.path, "id_a", f"must be positive: {id_a!r}")
        width = float(self._width(width_um))
        l_um, vds, vsb = (float(self._inside(name, value)) for name, value in
                          (("l_um", l_um), ("vds", vds), ("vsb", vsb)))
        nodes = self.axes["vgs"]
        column = self._interpolate("id", l_um, nodes, vds, vsb) * width
        below = np.nonzero(column < target)[0]
        if below.size == 0 or column[-1] < target:
            raise KickError(self.path, "id_a", f"{target:.4g} A is outside the table's {column.min():.4g} "
                            f"to {column[-1]:.4g} A over V_GS {nodes[0]:g} to {nodes[-1]:g} V "
                            f"(W {width:g} um, L {l_um:g} um, V_DS {vds:g} V, V_SB {vsb:g} V)")
        k = below[-1]

        def excess(vgs):
            return float(self._interpolate("id", l_um, vgs, vds, vsb)) * width - target

        if excess(nodes[k + 1]) == 0:
            return float(nodes[k + 1])
        return float(brentq(excess, nodes[k], nodes[k + 1], xtol=1e-7, rtol=1e-10))


def _plain(values):
    return float(values) if np.ndim(values) == 0 else values
