"""DC operating points of kontrip_sensor at one corner, solved on the device tables.

The circuit is the sizing's description of the block (see circuit() in sizing.py). Every chain of series
devices is solved node by node, so the body effect and the drain voltage of each device are those of the block.
"""

import math

import scipy.optimize

from .tables import TableError

# tolerances of the solves, far below the mV the benches resolve
VOLT_TOL = 1e-7
CURRENT_RTOL = 1e-9
FIXED_POINT_STEPS = 6
# distance of X from its rail away from the trip
X_RAIL_V = 0.1


class ModelError(TableError):
    pass


def root(function, low, high, where, xtol=VOLT_TOL):
    """The root of FUNCTION between LOW and HIGH, where it must change sign."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"{where}: no solution between {low:.4g} and {high:.4g}")
    return scipy.optimize.brentq(function, low, high, xtol=xtol, rtol=1e-15)


class Block:
    """The sensor's devices at one corner."""

    def __init__(self, tables, corner, circuit):
        self.corner, self.circuit = corner, circuit
        c = circuit

        def curve(kind, part):
            return tables.curve(corner, kind, part["l"], part["w"]), part["w"] / part["l"]

        self.ref = curve("nmos", c["ref"])
        self.div = curve("nmos", c["div"])
        self.switch = curve("nmos", c["switch"])
        self.mirror = curve("pmos", c["mirror"])
        self.stack = curve("pmos", c["stack"])
        self.inv_p = curve("pmos", c["inverter_p"])
        self.inv_n = curve("nmos", c["inverter_n"])
        self.inv_limit = curve("nmos", c["inverter_limit"])
        if "clamp" in c:
            self.clamp_finger = curve("nmos", {"w": c["clamp"]["finger_w"], "l": c["clamp"]["l"]})
        self.where = f"model at {corner}"

    # CHAINS

    def chain_margin(self, links, current, v_drain):
        """Current of the top device, less CURRENT, when CURRENT flows up the lower devices of LINKS.

        LINKS run from VSS up to the drain: (curve, squares, gate voltage) each. Negative where the lower
        devices cannot carry CURRENT below V_DRAIN.
        """
        node = 0.0
        for curve, squares, gate in links[:-1]:
            # a node past the table's body bias lies far from any chain of the block
            if node > curve.vsb[-1] or gate - node < 0:
                return -current
            drop = curve.drain_for(current / squares, gate - node, node)
            if drop is None or node + drop >= v_drain:
                return -current
            node += drop
        curve, squares, gate = links[-1]
        if node > curve.vsb[-1] or gate - node < 0:
            return -current
        return squares * curve.current(gate - node, v_drain - node, node) - current

    def chain_current(self, links, v_drain):
        """Current of a series chain whose top drain sits at V_DRAIN."""
        curve, squares, gate = links[0]
        most = squares * curve.current(gate, v_drain, 0.0)
        if most <= 0:
            return 0.0
        return scipy.optimize.brentq(lambda i: self.chain_margin(links, i, v_drain), most * 1e-12, most,
                                     xtol=most * 1e-15, rtol=CURRENT_RTOL)

    def div_links(self, gate):
        part = self.circuit["div"]
        curve, squares = self.div
        return [(curve, squares, gate)] * part["series"]

    def hyst_links(self, gate, vstore):
        part = self.circuit["hyst"]
        curve = self.div[0]
        squares = part["w"] / self.circuit["div"]["l"]
        switch, switch_squares = self.switch
        return [(curve, squares, gate)] * part["series"] + [(switch, switch_squares, vstore)]

    def hyst_current(self, gate, vstore, x):
        """The hysteresis chains' current into X through the switch."""
        return self.circuit["hyst"]["chains"] * self.chain_current(self.hyst_links(gate, vstore), x)

    # BRANCHES

    def diode(self, curve, squares, current):
        """V_SG (or V_GS) of a diode-connected device carrying CURRENT."""
        def margin(v):
            return squares * curve.current(v, v) - current
        return root(margin, 1e-3, min(curve.vgs[-1], curve.vds[-1]), f"{self.where}: diode")

    def reference(self, vstore):
        """I_ref and the mirror diode's node pb."""
        part = self.circuit["ref"]
        curve, squares = self.ref
        mirror, mirror_squares = self.mirror
        links = [(curve, squares, self.circuit["vref"])] * part["series"]

        def margin(pb):
            current = part["units"] * self.chain_current(links, pb)
            return vstore - self.diode(mirror, mirror_squares, current) - pb

        pb = root(margin, 0.05, vstore - 0.05, f"{self.where}: reference branch")
        return part["units"] * self.chain_current(links, pb), pb

    def mirror_out(self, vstore, pb, x, squares=None):
        mirror, mirror_squares = self.mirror
        return (squares or mirror_squares) * mirror.current(vstore - pb, vstore - x)

    def threshold(self, vstore, pb):
        """X at which the current-limited first inverter puts its output at half of VSTORE."""
        half = vstore / 2
        p, p_squares = self.inv_p
        n, n_squares = self.inv_n
        limit, limit_squares = self.inv_limit
        source = self.mirror[0]
        source_squares = self.circuit["inverter_source"]["w"] / self.circuit["inverter_source"]["l"]
        vref = self.circuit["vref"]

        def nodes(current):
            low = limit.drain_for(current / limit_squares, vref, 0.0)
            high = source.drain_for(current / source_squares, vstore - pb, 0.0)
            # nodes past the tables' body bias lie far from the threshold
            if low is None or high is None or low > n.vsb[-1] or high > p.vsb[-1]:
                return None
            gate = n.gate_for(current / n_squares, half - low, low)
            return None if gate is None else (low, vstore - high, low + gate)

        def margin(log_current):
            found = nodes(math.exp(log_current))
            if found is None:
                return -1.0
            _, a1, x = found
            if a1 - x <= 0:
                return -1.0
            return p_squares * p.current(a1 - x, a1 - half, vstore - a1) / math.exp(log_current) - 1

        most = min(limit_squares * limit.current(vref, half), source_squares * source.current(vstore - pb, half))
        log_current = root(margin, math.log(most * 1e-6), math.log(most), f"{self.where}: first inverter", 1e-9)
        found = nodes(math.exp(log_current))
        # the sign change can sit on the edge of the tables rather than on a balance
        if found is None:
            raise ModelError(f"{self.where}: the first inverter has no threshold inside the tables at "
                             f"VSTORE = {vstore:.4g} V")
        return found[2]

    def tap(self, vstore):
        """The stack's tap with the leakage of the tap's junctions drawn from it."""
        stack = self.circuit["stack"]
        curve, squares = self.stack
        count, k, leakage = stack["count"], stack["k"], self.circuit["leakage_a"]

        def margin(tap):
            upper = (vstore - tap) / (count - k)
            lower = tap / k
            return squares * (curve.current(upper, upper) - curve.current(lower, lower)) - leakage

        return root(margin, 1e-3 * vstore, vstore * (1 - 1e-3), f"{self.where}: stack")

    def stack_current(self, vstore):
        curve, squares = self.stack
        drop = vstore / self.circuit["stack"]["count"]
        return squares * curve.current(drop, drop)

    def stack_conductance(self, vstore):
        """dI/dV_SG of one stack device, diode-connected, at its share of VSTORE."""
        curve, squares = self.stack
        drop = vstore / self.circuit["stack"]["count"]
        return squares * (curve.value("gm", drop, drop) + curve.value("gds", drop, drop))

    # TRIPS

    def state(self, vstore):
        """Mirror side of the comparison at VSTORE: I_ref, pb, the inverter's threshold and the mirror current."""
        i_ref, pb = self.reference(vstore)
        x = self.threshold(vstore, pb)
        return {"vstore": vstore, "i_ref": i_ref, "pb": pb, "x": x, "i_x": self.mirror_out(vstore, pb, x)}

    def gate_at_balance(self, state, falling):
        """Gate voltage of M_div at which the pull-down at X equals the mirror current of STATE."""
        units = self.circuit["div"]["units"]
        x, wanted, vstore = state["x"], state["i_x"], state["vstore"]
        if not falling:
            def margin(gate):
                return self.chain_margin(self.div_links(gate), wanted / units, x)
        else:
            def margin(gate):
                pulled = units * self.chain_current(self.div_links(gate), x)
                return pulled + self.hyst_current(gate, vstore, x) - wanted
        return root(margin, 0.05, vstore, f"{self.where}: balance at X")

    def vstore_for_tap(self, tap, start):
        return root(lambda v: self.tap(v) - tap, tap * 1.01, min(3.3, start * 1.5), f"{self.where}: stack")

    def trip(self, start, falling=False):
        """Rising (or falling) trip: VSTORE at which M_div balances the mirror with X at the threshold."""
        vstore = start
        for _ in range(FIXED_POINT_STEPS):
            state = self.state(vstore)
            gate = self.gate_at_balance(state, falling)
            found = self.vstore_for_tap(gate, vstore)
            if abs(found - vstore) < 1e-6:
                vstore = found
                break
            vstore = found
        else:
            raise ModelError(f"{self.where}: the trip does not settle")
        return dict(self.state(vstore), vstore=vstore, gate=gate)

    # CLAMP

    def short_diode(self, squares, current, vsb):
        """V_GS of a diode-connected short NMOS carrying CURRENT with its source at VSB."""
        curve = self.clamp_finger[0]
        top = min(curve.vgs[-1], curve.vds[-1])
        return root(lambda v: squares * curve.current(v, v, vsb) - current, 1e-3, top,
                    f"{self.where}: clamp bias diode")

    def clamp(self, vstore, current):
        """The clamp's bias branch at VSTORE and the X that the clamp holds while it sources CURRENT."""
        part = self.circuit["clamp"]
        curve, mirror = self.clamp_finger[0], self.mirror[0]
        _, pb = self.reference(vstore)
        bias = vstore - 1.0
        for _ in range(FIXED_POINT_STEPS):
            i_bias = part["bias_w"] / part["bias_l"] * mirror.current(vstore - pb, max(vstore - bias, 0.0))
            nb = self.short_diode(part["lower_w"] / part["l"], i_bias, 0.0)
            bias = nb + self.short_diode(part["upper_w"] / part["l"], i_bias, min(nb, curve.vsb[-1]))
        squares = part["clamp_w"] / part["l"]

        def margin(x):
            return squares * curve.current(bias - x, vstore - x, min(x, curve.vsb[-1])) - current

        x = root(margin, 1e-3, bias - 1e-3, f"{self.where}: clamp")
        return {"i_bias": i_bias, "nb": nb, "bias": bias, "x": x}

    def clamp_current(self, vstore, x):
        """Current that the clamp sources into X above the trip: the pull-down past the mirror."""
        _, pb = self.reference(vstore)
        gate = self.tap(vstore)
        pulled = self.circuit["div"]["units"] * self.chain_current(self.div_links(gate), x)
        pulled += self.hyst_current(gate, vstore, x)
        return max(pulled - self.mirror_out(vstore, pb, x), 0.0)

    def clamped(self, vstore):
        """X held by the clamp above the trip, the clamp's current solved with it."""
        x = self.clamp(vstore, self.clamp_current(vstore, vstore / 2))["x"]
        for _ in range(FIXED_POINT_STEPS):
            found = self.clamp(vstore, max(self.clamp_current(vstore, x), 1e-15))
            if abs(found["x"] - x) < 1e-5:
                break
            x = found["x"]
        return dict(found, current=self.clamp_current(vstore, found["x"]))

    def top_vds(self, links, v_drain):
        """V_DS of the top device of a series chain whose drain sits at V_DRAIN."""
        current = self.chain_current(links, v_drain)
        node = 0.0
        for curve, squares, gate in links[:-1]:
            node += curve.drain_for(current / squares, gate - node, node)
        return v_drain - node

    # CURRENTS

    def inverter_current(self, vstore, pb, x):
        """Current of the first inverter with its output high and X at a clamped level under its threshold.

        The limiter and the NMOS carry it, up to what the mirror source can give.
        """
        n, n_squares = self.inv_n
        limit, limit_squares = self.inv_limit
        source_squares = self.circuit["inverter_source"]["w"] / self.circuit["inverter_source"]["l"]
        chain = self.chain_current([(limit, limit_squares, self.circuit["vref"]), (n, n_squares, x)], vstore)
        return min(chain, source_squares * self.mirror[0].current(vstore - pb, vstore))

    def quiescent(self, vstore):
        """Supply current at VSTORE in both output states.

        The inverters draw nothing away from their threshold, except the first one over a clamped X.
        """
        i_ref, pb = self.reference(vstore)
        gate = self.tap(vstore)
        base = self.stack_current(vstore) + i_ref
        if "clamp" not in self.circuit:
            # PUMP_EN high: M_div falls short of the mirror and X sits near VSTORE
            below = base + self.circuit["div"]["units"] * self.chain_current(self.div_links(gate), vstore - X_RAIL_V)
            # PUMP_EN low: the mirror drives M_div and the hysteresis unit, and X sits near VSS
            above = base + self.mirror_out(vstore, pb, X_RAIL_V)
            return {"below": below, "above": above}

        # PUMP_EN high: the follower on the hysteresis chain feeds it from VSTORE
        held = self.clamped(vstore)
        base += held["i_bias"]
        hyst = self.circuit["hyst"]["chains"] * self.chain_current(self.hyst_links(gate, vstore)[:-1], held["x"])
        below = base + hyst + self.circuit["div"]["units"] * self.chain_current(self.div_links(gate),
                                                                              vstore - X_RAIL_V)
        # PUMP_EN low: the mirror and the clamp feed M_div and the hysteresis unit at the clamped X, the first
        # inverter conducts, since the clamp holds X close under its threshold, and the output NMOS's follower
        # carries its sink, fingers of the clamp's lower diode on its node. The sink's drain sits a follower's V_GS
        # under VSTORE, far above the diode's, so its current is read there and not scaled from the diode's.
        part = self.circuit["clamp"]
        finger = self.clamp_finger[0]
        sink = part["sink_w"] / part["l"] * finger.current(held["nb"], min(vstore / 2, finger.vds[-1]))
        above = (base + self.mirror_out(vstore, pb, held["x"]) + held["current"]
                 + self.inverter_current(vstore, pb, held["x"]) + sink)
        return {"below": below, "above": above}
