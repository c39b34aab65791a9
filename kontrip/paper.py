"""Equations 1 to 4 of the current-mode sensing paper, written as it writes them.

Both transconductors are linear in their overdrive there: I = beta (W/L) (V - V_T).
"""


def equation1(alpha, v_out):
    """Divided output voltage V_div = alpha V_out."""
    return alpha * v_out


def equation2(beta, wl_ref, v_ref, v_t):
    """Reference current I_ref = beta (W/L)_ref (V_ref - V_T)."""
    return beta * wl_ref * (v_ref - v_t)


def equation3(beta, wl_div, v_div, v_t):
    """Divider current I_div = beta (W/L)_div (V_div - V_T)."""
    return beta * wl_div * (v_div - v_t)


def equation4(wl_ref, v_ref, v_t, alpha, v_target):
    """(W/L)_div that makes I_div equal I_ref when V_out is V_target."""
    return wl_ref * (v_ref - v_t) / (alpha * v_target - v_t)
