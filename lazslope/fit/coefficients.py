import dataclasses

import numpy

from .grid import DEGREE, REFERENCE_C
from .kit import FitError


@dataclasses.dataclass(frozen=True)
class Polynomial:
    """X(T) as a polynomial in (T - 27 C), lowest power first, with the thesis' kX and kXX."""
    coefficients: tuple

    @classmethod
    def fit(cls, temperatures_c, values, degree=DEGREE, what="a quantity"):
        temperatures_c = numpy.asarray(temperatures_c, dtype=float)
        values = numpy.asarray(values, dtype=float)
        if len(temperatures_c) != len(values) or len(values) <= degree:
            raise FitError(f"{what}: {len(values)} values at {len(temperatures_c)} temperatures are too few for a "
                           f"fit of degree {degree}")
        if not numpy.all(numpy.isfinite(values)):
            raise FitError(f"{what}: a value is not a number")
        fitted = numpy.polynomial.polynomial.polyfit(temperatures_c - REFERENCE_C, values, degree)
        return cls(tuple(float(value) for value in fitted))

    def __call__(self, temperature_c):
        return float(numpy.polynomial.polynomial.polyval(temperature_c - REFERENCE_C, self.coefficients))

    def slope(self, temperature_c):
        derivative = numpy.polynomial.polynomial.polyder(self.coefficients)
        return float(numpy.polynomial.polynomial.polyval(temperature_c - REFERENCE_C, derivative))

    def curvature(self, temperature_c):
        derivative = numpy.polynomial.polynomial.polyder(self.coefficients, 2)
        return float(numpy.polynomial.polynomial.polyval(temperature_c - REFERENCE_C, derivative))

    def first(self, temperature_c):
        """kX = (1/X) dX/dT, relation (2.2), in 1/K."""
        return self.slope(temperature_c) / self(temperature_c)

    def second(self, temperature_c):
        """kXX = dkX/dT, relation (2.3), in 1/K^2."""
        value = self(temperature_c)
        return self.curvature(temperature_c) / value - (self.slope(temperature_c) / value) ** 2

    def residual(self, temperatures_c, values):
        """Largest deviation of the values from the polynomial, relative to the polynomial."""
        return max(abs(value / self(temperature) - 1) for temperature, value in zip(temperatures_c, values))
