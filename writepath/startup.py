from dataclasses import dataclass, field

from . import codes


@dataclass
class StartPoint:
    """Where an interpolator deck starts: the ring band and node levels inside one interpolator instance."""

    band: int
    nodes: dict = field(default_factory=dict)


def operating_point(env):
    half = env.vdd / 2
    bias = codes.BIAS_START[env.corner]
    nodes = {f"xcore.{node}": value for node, value in bias.items()}
    nodes.update({"xcore.xbias.va": half, "xcore.xbias.vref": half, "xcore.xthreshold.control": bias["vth_ctl_p"],
                  "xcore.xthreshold.mid": half, "xcore.xramp_i.cm": half, "xcore.xramp_q.cm": half})
    nodes.update({f"xcore.ramp{k}": half for k in range(4)})
    return StartPoint(band=codes.band(env.corner), nodes=nodes)
