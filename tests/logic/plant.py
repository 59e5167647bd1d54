REF_PERIOD = 4e-9
FINE_MAX = 1023
PROP_REST = 3
PRESCALE = 32
SPAN = 2.4


def nominal_parameters(scale=1.0, span=SPAN):
    """Typical-corner stand-in for the block benches.

    The bands are geometric from 10.6 GHz (band 0, fine 0) down to 2.7 GHz (band 63,
    fine 1023), and every fine span covers `span` coarse steps. At 2.4 an LSB moves the
    time error by about 0.2 ps a reference cycle at 6 GHz, and the ring walks about
    0.15 ps a reference cycle. `scale` multiplies every period, which moves the whole
    range away from the targets for the failing cases.
    """
    ratio = (10.6 / 2.7) ** (1.0 / (63 + span))
    fastest = 1.0 / 10.6e9
    bands = []
    for band in range(64):
        t0 = fastest * ratio ** band * scale
        bands.append((t0, t0 * ratio ** span))
    return {
        "corner": "nominal",
        "ref_period_s": REF_PERIOD,
        "vdd": 0.7,
        "temp": 25,
        "band_period_s": bands,
        "lsb_s": (bands[30][1] - bands[30][0]) / FINE_MAX,
        "msb_to_32lsb": 1.0,
        "prop_to_lsb": 1.0,
        "detector_offset_s": 0.0,
        "detector_noise_s": 0.1e-12,
        "restart_delay_s": (5e-12, 25e-12),
        "ring_white_dbc": -97.0,
        "ring_flicker_corner_hz": 1e5,
        "reference_floor_dbc": -155.0,
    }


def centred_parameters(n, band, fraction, span=SPAN):
    """Nominal table scaled so that the target of `n` sits at `fraction` of band's fine span."""
    t0, t1 = nominal_parameters(span=span)["band_period_s"][band]
    return nominal_parameters(REF_PERIOD / n / (t0 + fraction * (t1 - t0)), span)


class Plant:
    """The model's plant, with the divide ratio taken from p and a way to skip edges.

    `step` takes the logic's outputs after an edge and returns the sign of that edge's
    compare, which the logic samples at the next edge.
    """

    def __init__(self, params, seed=1, noise=True, phase=0.0, reserve=0):
        from moisa.model import Plant as ModelPlant

        self.model = ModelPlant(params, 24, seed=seed, noise_on=noise, phase=phase)
        if reserve:
            self.model.reserve(reserve)
        self.ref_period = self.model.ref_period
        self.codes = (32, 512, PROP_REST)
        self.period_out = False

    @property
    def error(self):
        return self.model.error

    @property
    def n(self):
        return self.model.n

    def period(self, coarse, fine, prop=PROP_REST):
        return self.model.period(coarse, fine, prop)

    def warm(self, delta_c):
        """Ring temperature delta_c away from where the run started (warming slows it)."""
        from moisa.model import frequency_per_c, warmed

        self.model.period_scale = warmed(delta_c, frequency_per_c(self.model.params, self.model.n))

    def lsb_in_c(self, band):
        """Temperature change that moves the ring by one fine LSB in the band."""
        from moisa.model import DRIFT_PER_C

        return self.model.slope[band] / self.period(band, FINE_MAX // 2) / DRIFT_PER_C

    def mon_period(self):
        return PRESCALE * self.period(*self.codes)

    def step(self, coarse, fine, prop, p, div_rst_n):
        self.model.n = 16 + p
        sign = self.model.edge(coarse, fine, prop, div_rst_n)
        self.codes = (coarse, fine, prop)
        if not self.model.running:
            self.period_out = False
        elif self.period_out and sign != (0, 0):
            sign = (0, 1)
        return sign

    def skip(self, cycles):
        """Reference edges missed: the divider runs on, and its phase wraps into one period.

        The detector pairs each divided edge with the next reference edge. A divided edge that
        comes after the returning reference edge therefore finds the detector still waiting on
        the divided edge of the missing period, and every compare from then on reads early (a
        whole period out) until a divider restart resets the detector. One that comes before
        it is swallowed, and the detector stays in step.
        """
        model = self.model
        if not model.running:
            return
        period = self.period(*self.codes)
        half = self.ref_period / 2
        model.x += cycles * (model.n * period - self.ref_period)
        model.x = (model.x + half) % self.ref_period - half
        model.theta = (model.theta + cycles * self.ref_period / period) % 1.0
        if model.x > model.reference:
            self.period_out = True

    def target_band(self, n):
        """Smallest band whose slowest point lies at or below n times the reference."""
        target = self.ref_period / n
        for band in range(64):
            if self.period(band, FINE_MAX) >= target:
                return band
        return None

    def in_band(self, band, n):
        target = self.ref_period / n
        return self.period(band, 0) <= target <= self.period(band, FINE_MAX)
