# Temperatures of every fit and table, in degrees Celsius
TEMPERATURES_C = tuple(range(-40, 126, 5))

# Coefficients are taken at the kit's nominal temperature
REFERENCE_C = 27.0
KELVIN = 273.15

# Cubic in (T - 27 C): a quadratic leaves a residue near the ends of the range that moves kVTVT
DEGREE = 3
