"""Device tables read at many biases at once, with the partial derivatives of ln(I) on VGS, VDS and VSB.

The interpolant is the one of Table.current: a monotone cubic in ln(I) along VGS, then VDS, VSB and temperature,
each axis with Fritsch and Carlson slopes taken from the values that the earlier axes left. Only the VGS slopes
come straight from the table's nodes, so they are computed once when a table is loaded. The rest is done per
row in a small C library, because numpy spends several microseconds a row on the 64 windows of each read and
the loop predictor reads a few thousand rows per sweep.
"""
import ctypes
import pathlib

import numpy

from ..fit.tables import TableError, node_slopes

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
LIBRARY = ROOT / "build/lib/liblazslope_interpolate.so"
TERMINALS = ("drain", "bulk")

# Flags of a row in the library, and the states of its root searches
EXTEND = 1
NO_VSB_DERIVATIVE = 2
ROOT_BELOW, ROOT_ABOVE, LOST, UNSETTLED = 1, 2, 4, 8

_library = None


def library():
    """The interpolation library, loaded once."""
    global _library
    if _library is None:
        if not LIBRARY.is_file():
            raise TableError(f"{LIBRARY}: the interpolation library is not built; make library builds it")
        try:
            loaded = ctypes.CDLL(str(LIBRARY))
        except OSError as error:
            raise TableError(f"{LIBRARY}: the interpolation library cannot be loaded, {error}") from None
        pointer = ctypes.c_void_p
        loaded.lazslope_read.argtypes = [ctypes.c_int64] + [pointer] * 14
        loaded.lazslope_read.restype = ctypes.c_int64
        searches = [ctypes.c_int64, ctypes.c_double, ctypes.c_double]
        loaded.lazslope_solve.argtypes = [ctypes.c_int64] + [pointer] * 13 + searches + [pointer] * 3
        loaded.lazslope_solve.restype = ctypes.c_int64
        loaded.lazslope_balance.argtypes = [ctypes.c_int64] + [pointer] * 14 + searches + [pointer] * 2
        loaded.lazslope_balance.restype = ctypes.c_int64
        loaded.lazslope_degenerate.argtypes = [ctypes.c_int64] + [pointer] * 12 + searches + [pointer] * 2
        loaded.lazslope_degenerate.restype = ctypes.c_int64
        _library = loaded
    return _library


class Characteristic:
    """The table of one unit, read at many biases at once. It gives the same currents as Table.current."""

    def __init__(self, table):
        self.path = table.path
        self.axes = tuple(numpy.ascontiguousarray(nodes, dtype=float)
                          for nodes in (table.vgs, table.vds, table.vsb, table.temperature_c))
        self.names = ("VGS", "VDS", "VSB", "temperature")
        self.units = ("V", "V", "V", "C")
        self.reads = 0

        # Each record holds ln(I) and its VGS slope at both nodes of a VGS cell. A node is thus stored twice,
        # because records that lie whole and apart are read several times faster than their parts.
        cells = len(table.vgs) - 1
        shape = (len(TERMINALS), len(table.vds), len(table.vsb), len(table.temperature_c), cells, 4)
        records = numpy.empty(shape)
        for position, currents in enumerate((table.currents, table.bulk_currents)):
            logs = numpy.log(currents)
            slopes = numpy.moveaxis(node_slopes(self.axes[0], logs), 0, -1)
            logs = numpy.moveaxis(logs, 0, -1)
            records[position, ..., 0] = logs[..., :-1]
            records[position, ..., 1] = slopes[..., :-1]
            records[position, ..., 2] = logs[..., 1:]
            records[position, ..., 3] = slopes[..., 1:]
        self.records = records
        self.strides = numpy.array(numpy.cumprod([1, *shape[-2:0:-1]])[::-1], dtype=numpy.int64)
        self.alone = Tables([self])

    def log_current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        """ln of the drain or bulk current magnitude in A for arrays of biases. VDS = 0 gives -inf."""
        if terminal not in TERMINALS:
            raise TableError(f"{self.path}: the terminal {terminal!r} has no logarithm; read drain or bulk")
        return self._logs(vgs, vds, vsb, temperature_c, extend, (terminal,))[0]

    def current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        """Current magnitude in A at the drain, the source or the bulk for arrays of biases. The source current
        is the drain current less the bulk current, and can be negative where leakage takes over."""
        if terminal == "source":
            drain, bulk = self._logs(vgs, vds, vsb, temperature_c, extend, TERMINALS)
            return numpy.exp(drain) - numpy.exp(bulk)
        return numpy.exp(self.log_current(vgs, vds, vsb, temperature_c, extend, terminal))

    def _logs(self, vgs, vds, vsb, temperature_c, extend, terminals):
        biases = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float)
                                          for value in (vgs, vds, vsb, temperature_c)))
        shape = biases[0].shape
        count = biases[0].size
        rows = count * len(terminals)
        terminal = numpy.repeat([TERMINALS.index(name) for name in terminals], count)
        flags = numpy.full(rows, EXTEND if extend else 0)
        values, _, outside = self.alone.read(numpy.zeros(rows), terminal, flags,
                                             *(numpy.tile(value.ravel(), len(terminals)) for value in biases))
        if outside.any():
            where = numpy.flatnonzero(outside)[0] % count
            raise TableError(self.outside([value.ravel()[where] for value in biases], extend))
        return [part.reshape(shape) for part in numpy.split(values, len(terminals))]

    def outside(self, bias, extend=False):
        """The reason why a bias (VGS, VDS, VSB, temperature) lies outside the table."""
        for position, value in enumerate(bias):
            nodes = self.axes[position]
            low = 0.0 if position == 1 else nodes[0]
            if position == 0 and extend and value < low:
                continue
            if not low <= value <= nodes[-1]:
                return (f"{self.path}: {self.names[position]} = {value:g} {self.units[position]} is outside the "
                        f"table, {low:g} to {nodes[-1]:g} {self.units[position]}")
        return f"{self.path}: the bias {', '.join(f'{value:g}' for value in bias)} lies outside the table"


class Tables:
    """Tables that share their axes, read together: every read is one call into the library."""

    def __init__(self, characteristics):
        if not characteristics:
            raise TableError("a read needs at least one table")
        first = characteristics[0]
        for other in characteristics[1:]:
            if any(not numpy.array_equal(axis, mine) for axis, mine in zip(other.axes, first.axes)):
                raise TableError(f"{other.path}: its axes differ from those of {first.path}, so the two cannot be "
                                 f"read together")
        self.characteristics = list(characteristics)
        self.axes = first.axes
        self.strides = first.strides
        self.records = (ctypes.c_void_p * len(characteristics))(
            *(characteristic.records.ctypes.data for characteristic in characteristics))
        self.nodes = (ctypes.c_void_p * 4)(*(axis.ctypes.data for axis in first.axes))
        self.sizes = numpy.array([len(axis) for axis in first.axes], dtype=numpy.int64)

    def read(self, table, terminal, flags, vgs, vds, vsb, temperature):
        """ln(I) of rows, each with the position of its table, of its terminal in TERMINALS and its flags
        (EXTEND, NO_VSB_DERIVATIVE), at biases vgs, vds, vsb and temperature, all arrays over the rows. Returns
        the values, the gradients on (vgs, vds, vsb) and the mask of rows outside their table, whose values are
        those of the nearest bias inside and must not be used."""
        table = numpy.ascontiguousarray(table, dtype=numpy.int64)
        terminal = numpy.ascontiguousarray(terminal, dtype=numpy.int64)
        flags = numpy.ascontiguousarray(flags, dtype=numpy.uint8)
        vgs, vds, vsb, temperature = (numpy.ascontiguousarray(value, dtype=float)
                                      for value in (vgs, vds, vsb, temperature))
        rows = len(table)
        if any(len(value) != rows for value in (terminal, flags, vgs, vds, vsb, temperature)):
            raise TableError(f"a read of {rows} rows was given arrays of other lengths")
        if rows and (table.min() < 0 or table.max() >= len(self.characteristics)):
            raise TableError(f"a read names a table outside the {len(self.characteristics)} it holds")
        self.count(table)
        return self.gather(table, terminal, flags, vgs, vds, vsb, temperature)

    def gather(self, table, terminal, flags, vgs, vds, vsb, temperature):
        """read for arrays that are already contiguous and of the library's types, whose table positions hold,
        without checks and without counting the reads."""
        rows = len(table)
        values = numpy.empty(rows)
        gradients = numpy.empty((rows, 3))
        outside = numpy.empty(rows, dtype=numpy.uint8)
        library().lazslope_read(rows, self.records, table.ctypes.data, terminal.ctypes.data, vgs.ctypes.data,
                                vds.ctypes.data, vsb.ctypes.data, temperature.ctypes.data, flags.ctypes.data,
                                self.nodes, self.sizes.ctypes.data, self.strides.ctypes.data, values.ctypes.data,
                                gradients.ctypes.data, outside.ctypes.data)
        return values, gradients, outside.view(bool)

    def solve(self, table, terminal, flags, base, direction, temperature, target, low, high, steps, residual, width):
        """For each row the v in [low, high] where ln(I) at the biases base + v·direction rises through target,
        each of base and direction (rows, 3) in (VGS, VDS, VSB). The search runs whole in the library. It takes
        Newton steps that stay inside the bracket and at least halve the last move, and halves the bracket
        otherwise, until the value is within residual of zero or the bracket or step is narrower than width.
        Returns the roots, NaN where there is none in the bracket, ln(I) of the drain and of the bulk at each
        root (rows, 2), and the states of the rows as ROOT_BELOW, ROOT_ABOVE, LOST and UNSETTLED bits."""
        rows = len(table)
        arrays = self._arrays(rows, table=table, terminal=terminal, flags=flags, base=base, direction=direction,
                              temperature=temperature, target=target, low=low, high=high)
        roots, levels, states = numpy.empty(rows), numpy.empty((rows, 2)), numpy.empty(rows, dtype=numpy.uint8)
        address = {name: value.ctypes.data for name, value in arrays.items()}
        library().lazslope_solve(rows, self.records, address["table"], address["terminal"], address["flags"],
                                 self.nodes, self.sizes.ctypes.data, self.strides.ctypes.data, address["base"],
                                 address["direction"], address["temperature"], address["target"], address["low"],
                                 address["high"], steps, residual, width, roots.ctypes.data, levels.ctypes.data,
                                 states.ctypes.data)
        self.count(arrays["table"])
        return roots, levels, states

    def balance(self, table, terminal, flags, base, direction, span, temperature, target, low, high, steps,
                residual, width):
        """For each row the z in [low, high] where the first device's ln(I) at base + span·σ(z)·direction rises
        through the second's at its own base + span·σ(-z)·direction plus target, σ being the logistic function.
        table, terminal and flags hold both devices, (2, rows), and base and direction (2, rows, 3). This is a
        node between a device to one rail and a device to the other. Returns the roots and the states of
        solve."""
        rows = len(span)
        arrays = self._arrays(2 * rows, table=numpy.ravel(table), terminal=numpy.ravel(terminal),
                              flags=numpy.ravel(flags), base=numpy.reshape(base, (-1, 3)),
                              direction=numpy.reshape(direction, (-1, 3)))
        arrays.update(self._arrays(rows, span=span, temperature=temperature, target=target, low=low, high=high))
        roots, states = numpy.empty(rows), numpy.empty(rows, dtype=numpy.uint8)
        address = {name: value.ctypes.data for name, value in arrays.items()}
        library().lazslope_balance(rows, self.records, address["table"], address["terminal"], address["flags"],
                                   self.nodes, self.sizes.ctypes.data, self.strides.ctypes.data, address["base"],
                                   address["direction"], address["span"], address["temperature"],
                                   address["target"], address["low"], address["high"], steps, residual, width,
                                   roots.ctypes.data, states.ctypes.data)
        self.count(arrays["table"])
        return roots, states

    def degenerate(self, table, flags, base, direction, temperature, target, low, high, steps, residual, width):
        """For each row the w in [low, high] where ln(x) - ln(IS) rises through target, with x = exp(w) and IS
        the source current of the row's device at base + x·direction, each (rows, 3). This is the drop on a
        resistance, whose logarithm target is, that takes the device's source current and so moves the device's
        own source. Returns the roots and the states of solve."""
        rows = len(table)
        arrays = self._arrays(rows, table=table, flags=flags, base=base, direction=direction,
                              temperature=temperature, target=target, low=low, high=high)
        roots, states = numpy.empty(rows), numpy.empty(rows, dtype=numpy.uint8)
        address = {name: value.ctypes.data for name, value in arrays.items()}
        library().lazslope_degenerate(rows, self.records, address["table"], address["flags"], self.nodes,
                                      self.sizes.ctypes.data, self.strides.ctypes.data, address["base"],
                                      address["direction"], address["temperature"], address["target"],
                                      address["low"], address["high"], steps, residual, width, roots.ctypes.data,
                                      states.ctypes.data)
        self.count(arrays["table"])
        return roots, states

    def _arrays(self, rows, **arrays):
        """Contiguous arrays of the library's types for a call of rows, each a row, or (rows, 3) for a bias
        line. The caller must hold them until the call returns, since the library reads their addresses."""
        types = {"table": numpy.int64, "terminal": numpy.int64, "flags": numpy.uint8}
        held = {}
        for name, value in arrays.items():
            value = numpy.ascontiguousarray(value, dtype=types.get(name, float))
            shape = (rows, 3) if name in ("base", "direction") else (rows,)
            if value.shape != shape:
                raise TableError(f"a search of {rows} rows was given {name} of the shape {value.shape}")
            if name == "table" and rows and (value.min() < 0 or value.max() >= len(self.characteristics)):
                raise TableError(f"a search names a table outside the {len(self.characteristics)} it holds")
            held[name] = value
        return held

    def count(self, table):
        """Count one read of each table that the rows name."""
        for characteristic, used in zip(self.characteristics,
                                        numpy.bincount(table, minlength=len(self.characteristics))):
            characteristic.reads += bool(used)
