"""Model against transistors"""

import math


class AgreementError(ValueError):
    pass


def percent(model, transistors):
    """Distance of the model's figure from the transistors' one, in percent of the transistors' figure.

    The transistors' figure is the reference, so a model eye of 120 mV against a lane eye of 100 mV
    disagrees by 20 %, and one of 100 mV against 120 mV by 16.7 %.
    """
    try:
        model, transistors = float(model), float(transistors)
    except (TypeError, ValueError):
        raise AgreementError(f"figures {model!r} and {transistors!r} are not numbers") from None
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise AgreementError(f"figures {model} and {transistors} are not finite")
    if transistors <= 0 or model < 0:
        raise AgreementError(f"an eye of {model} against {transistors} can't be compared: the lane's must be open "
                             "and neither may be negative")
    return 100.0 * abs(model - transistors) / transistors
