"""Link model against the transistor lane on the PRBS7 eye at the slicer inputs."""

import math

import numpy as np

from enatrim import link, measure


def model_eye_mv(parameters, channel, boost, bits, instants_ps, expected, thresholds, selected):
    """The model's eye taken exactly as the lane's: the lane's instants, bits, thresholds and masks.

    instants_ps holds one list a slicer, in ps after bit 0 starts at the transmitter. expected,
    thresholds (V) and selected are the lists that measure.eye_mv took for the lane's eye.
    """
    if len(instants_ps) != len(expected):
        raise ValueError("instants and expected bits differ in slicer count")
    samples = []
    for slicer, instants in enumerate(instants_ps):
        if len(instants) != len(expected[slicer]):
            raise ValueError(f"slicer {slicer} has {len(instants)} instants for {len(expected[slicer])} bits")
        samples.append(1e-3 * link.pattern_inputs_mv(parameters, channel, boost, bits, instants))
    return measure.eye_mv(samples, expected, thresholds, selected)


def error_pct(model_mv, lane_mv):
    """100 |model - lane| / lane, the lane's eye being the reference."""
    try:
        model, lane = float(model_mv), float(lane_mv)
    except (TypeError, ValueError) as error:
        raise ValueError(f"eyes must be numbers, not {model_mv!r} and {lane_mv!r}") from error
    if not (math.isfinite(model) and math.isfinite(lane)):
        raise ValueError("eyes must be finite")
    if lane <= 0:
        raise ValueError(f"the lane's eye is closed ({lane:.1f} mV), so no error can be taken against it")
    return float(100 * np.abs(model - lane) / lane)
