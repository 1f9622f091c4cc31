"""The model's figures against the transistors'."""

import numpy


def error_pct(found, reference):
    """|found / reference - 1| in percent, against a finite reference other than zero."""
    if reference is None or not numpy.isfinite(reference) or reference == 0:
        raise ValueError(f"no reference to compare {found} with (reference {reference})")
    if found is None or not numpy.isfinite(found):
        raise ValueError(f"the figure compared with {reference} is not finite ({found})")
    return float(100.0 * abs(found / reference - 1.0))


def eye_agreement(model, transistor):
    """Errors of the model's eye height and width against the transistor eye, in percent of the transistors'."""
    return {"height_error_pct": error_pct(model.height_mv, transistor.height_mv),
            "width_error_pct": error_pct(model.width_ui, transistor.width_ui),
            "model_height_mv": model.height_mv, "model_width_ui": model.width_ui}
