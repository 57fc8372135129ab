from . import data, mos, ngspice, resistor
from .kit import FitError, MOS_CORNERS, MOS_MODELS, RESISTOR_CORNERS, RESISTOR_MODELS, kit as find_kit


def fit(out, kit="sg13g2", mos_corners=MOS_CORNERS, resistor_corners=RESISTOR_CORNERS, mos_models=MOS_MODELS,
        resistor_models=RESISTOR_MODELS, folder="build/fit", workers=None, ngspice_command="ngspice"):
    """Fit every device at every corner with ngspice and write the coefficients to out."""
    found = find_kit(kit)
    found.check_corners(mos_corners, resistor_corners)

    geometries = [mos.Geometry(model, corner, length, width) for model in mos_models for corner in mos_corners
                  for length in mos.LENGTHS_UM for width in mos.WIDTHS_UM]
    strips = [(model, corner) for model in resistor_models for corner in resistor_corners]
    jobs = [mos.job(geometry, found) for geometry in geometries]
    jobs += [resistor.job(model, corner, found) for model, corner in strips]
    outputs = ngspice.run(jobs, found, folder, workers, ngspice_command)

    mos_fits = {model: {corner: [] for corner in mos_corners} for model in mos_models}
    for geometry, output in zip(geometries, outputs):
        mos_fits[geometry.model][geometry.corner] += mos.fit(mos.parse(output, geometry), geometry)
    resistor_fits = {model: {} for model in resistor_models}
    for (model, corner), output in zip(strips, outputs[len(geometries):]):
        resistor_fits[model][corner] = resistor.fit(resistor.parse(output, model, corner), model, corner)

    data.write(out, kit, mos_fits, resistor_fits)
    return out
