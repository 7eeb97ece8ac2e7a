"""Two ideal driver sides in the de-emphasized state, for the tap map's tests."""


def level(code_up, code_down, post, supply=1.8):
    """Differential level into 100 ohm, each enabled leg 50 ohm times its code, post legs driving the other way."""
    up, down = 1 / (50 * code_up), 1 / (50 * code_down)
    high_up, high_down = (code_up - post) * up, post * down
    low_up, low_down = post * up, (code_down - post) * down
    p = high_up / (high_up + high_down)
    n = low_up / (low_up + low_down)
    return supply * (p - n) * 100 / (100 + 1 / (high_up + high_down) + 1 / (low_up + low_down))
