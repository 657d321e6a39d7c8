import math

import klayout.db as db

from mcml import devices as d
from mcml.layouts import access_tracks
from mcml.layouts.frame import frame
from mcml.layouts.tap import ACTIV_INSET, IMPLANT_INSET


class LayoutError(ValueError):
    pass


class Crowded(LayoutError):
    pass


def _need(condition, message, error=LayoutError):
    if not condition:
        raise error(message)


def _stub(cell, t, x, bottom, top, net=None):
    half = t.m2_width / 2
    box = d.rect(cell, "Metal2", x - half, bottom, x + half, top)
    if net:
        d.pin(cell, "Metal2", box, net)
    return box


def _least_stub():
    return d.snap_up(d.rule("Mn_d") / d.rule("Mn_a"))


def _lengthen(bottom, top, floor=None):
    """Stretch a Metal2 stub to the minimum area, downward as far as the floor allows, then upward."""
    short = _least_stub() - (top - bottom)
    if short <= 0:
        return bottom, top
    if floor is not None:
        drop = min(short, max(0.0, bottom - floor))
        bottom, short = d.snap(bottom - drop), d.snap(short - drop)
    return bottom, d.snap(top + max(0.0, short))


def buf(layout, t, drive):
    """mcml_buf_N; the tail keeps the diode's finger width, so drive 2 doubles its finger pairs."""
    tail = t.device("tail", drive)
    if tail.ng % 2:
        raise LayoutError(f"the tail of mcml_buf_{drive} needs an even finger count, not {tail.ng}")
    try:
        return _buf(layout, t, drive, tail.ng // 2)
    except Crowded as error:
        raise LayoutError(f"mcml_buf_{drive} does not fit the row: {error}") from None


def _buf(layout, t, drive, pairs):
    pair, tail, load = t.device("pair", drive), t.device("tail", drive), t.device("load", drive)
    space1, space2 = d.rule("M1_b"), d.rule("Mn_b")
    wire1 = d.rule("M1_a")
    via_half = d.snap(d.rule("V1_a") / 2)
    pad_long = d.snap(via_half + d.rule("V1_c1"))        # a single via's Metal1, half length along its wire
    pad_short = d.snap(via_half + d.rule("V1_c"))         # and half width across it
    m2_end = d.snap(via_half + d.rule("Vn_c1"))           # a via's Metal2, half length along the track
    rail_top = t.rail_width / 2

    # DEVICE SHAPES
    # The tail's drains are the even regions and rise between the gate bars, one bar per finger pair. Its
    # regions are spaced in whole Metal2 pitches, so that every source, and the VRFN via over it, lands
    # on an odd track. The pair has one finger a side on a shared source, each gate on an odd track.
    inner = d.snap(2 * t.m2_pitch - pair.l)
    _need(inner >= 2 * d.rule("Cnt_f") + d.rule("Cnt_a") - 1e-9, f"pair length {pair.l} is too long for gates two tracks apart")
    step = t.m2_pitch
    tail_inner = d.snap(step * math.ceil((2 * d.rule("Cnt_f") + d.rule("Cnt_a") + tail.l) / step - 1e-6) - tail.l)
    tail_shape = d.probe(tail.model, tail.w, tail.l, 2 * pairs, head="top", joined=2, inner=tail_inner, stretch=False)
    pair_shape = d.probe(pair.model, 2 * pair.w, pair.l, 2, head="top", joined=False, inner=inner, stretch=False)
    # The loads share their supply; at two fingers a side the drain sits between them.
    load_top = d.snap_down(t.height - IMPLANT_INSET - d.rule("pSD_i"))
    room = load_top - t.nwell_bottom - d.rule("NW_c")
    split = load.ng
    _need(split in (1, 2), f"the loads take one or two fingers a side, not {split}")
    _need(load.w / split <= room + 1e-9 and d.on_grid(load.w / split), "the loads do not fit in the NWell band")
    load_fingers = 2 * split
    load_shape = d.probe(load.model, 2 * load.w, load.l, load_fingers, head="bottom", nwell=False, stretch=False)
    load_drains = (0, 2) if split == 1 else (1, 3)
    middle = load_drains[0] + 1

    # COLUMNS
    # The pair's common source and the loads' supply sit on an even track, the gates and signal stubs on
    # the odd tracks beside it, and VRFP comes down on the first odd track clear of the loads.
    column = 2 * t.column_parity + 2
    while True:
        centre = t.m2_x(column)
        load_x = d.snap(centre - load_shape.regions[middle].center().x)
        pair_x = d.snap(t.m2_x(column - 1) - pair_shape.gates[0].center().x)
        if load_x + load_shape.implant.left >= IMPLANT_INSET and pair_x + pair_shape.activ.left >= ACTIV_INSET:
            break
        column += 2
    x_left, x_right = t.m2_x(column - 1), t.m2_x(column + 1)
    bias_track = column + 3
    while t.m2_x(bias_track) - pad_long < load_x + load_shape.regions[-1].right + space1:
        bias_track += 2
    x_bias = t.m2_x(bias_track)
    left_wire = d.snap(x_left - pair_shape.heads[0].width() / 2 - space1)
    left_wire = (d.snap(left_wire - wire1), left_wire)
    right_wire = d.snap(x_right + max(pair_shape.heads[1].width() / 2, pad_long) + space1)
    right_wire = (right_wire, d.snap(right_wire + wire1))
    _need(left_wire[0] >= space1 / 2, "the pair's left drain wire crosses the cell edge")

    # The tail is centred under the pair as far as its first source's odd track allows.
    first = tail_shape.regions[1].center().x
    tracks = [k for k in range(1 - t.column_parity, 4 * column, 2) if t.m2_x(k) - first >= ACTIV_INSET]
    ideal = t.m2_x(column) - tail_shape.activ.center().x + first
    tail_x = d.snap(t.m2_x(min(tracks, key=lambda k: abs(t.m2_x(k) - ideal))) - first)

    right_edge = max(tail_x + tail_shape.activ.right + ACTIV_INSET,
                     load_x + load_shape.implant.right + IMPLANT_INSET,
                     x_bias + d.rule("Mn_a") / 2 + space2 / 2,
                     right_wire[1] + space1 / 2)
    f = frame(layout, f"mcml_buf_{drive}", t.sites_for(right_edge), t)
    cell, height = f.cell, f.height

    # TAIL
    drains = tail_shape.regions[0::2]
    tail_y = d.snap_up(max(ACTIV_INSET, rail_top + space1 - min(r.bottom for r in drains),
                           d.rule("Gat_b") / 2 - tail_shape.poly.bottom))
    tail_dev = d.mos(cell, tail.model, tail.w, tail.l, 2 * pairs, at=(tail_x, tail_y), head="top", joined=2,
                     inner=tail_inner, stretch=False)
    for source in tail_dev.regions[1::2]:
        d.rect(cell, "Metal1", source.left, 0, source.right, source.top)
    vrfn_stubs, gate_top = [], 0.0
    for index, bar in enumerate(tail_dev.heads):
        source = tail_dev.regions[2 * index + 1].center().x
        x = min((t.m2_x(k) for k in range(1 - t.column_parity, 2 * f.sites, 2)), key=lambda x: abs(x - source))
        # The via's Metal1 is taller than the bar, so it sits flush with the bar's bottom to keep clear
        # of the source strip below.
        via = d.via1(cell, x, d.snap(bar.bottom + pad_short), m1="h")
        span = db.DBox(min(bar.left, via.lower.left), bar.bottom, max(bar.right, via.lower.right), bar.top)
        d.draw(cell, "Metal1", span)
        beside = tail_dev.regions[2 * index], tail_dev.regions[2 * index + 2]
        _need(span.left - beside[0].right >= space1 - 1e-9 and beside[1].left - span.right >= space1 - 1e-9,
              "a tail gate bar crowds the drains beside it")
        bias = d.via2(cell, x, t.vrfn_y)
        vrfn_stubs.append(_stub(cell, t, x, *_lengthen(bias.lower.bottom, via.upper.top, t.m2_end_inset)))
        gate_top = max(gate_top, via.lower.top, bar.top)

    # TAIL TO PAIR
    join = (d.snap(gate_top + space1), d.snap(gate_top + space1 + wire1))
    rising = tail_dev.regions[0::2]
    for strip in rising:
        d.rect(cell, "Metal1", strip.left, strip.top, strip.right, join[1])

    # PAIR
    pair_y = d.snap_up(max(join[1] + space1 - min(r.bottom for r in pair_shape.regions),
                           tail_dev.poly.top + d.rule("Gat_b") - pair_shape.poly.bottom))
    pair_dev = d.mos(cell, pair.model, 2 * pair.w, pair.l, 2, at=(pair_x, pair_y), head="top", joined=False,
                     inner=inner, stretch=False)
    _need(pair_dev.activ.top <= t.nwell_bottom - d.rule("NW_d") + 1e-9, "the pair reaches the NWell band", Crowded)
    common = pair_dev.regions[1]
    d.rect(cell, "Metal1", min(rising[0].left, common.left), join[0], max(rising[-1].right, common.right), join[1])
    d.rect(cell, "Metal1", common.left, join[0], common.right, common.bottom)
    drain_left, drain_right = pair_dev.regions[0], pair_dev.regions[2]
    d.rect(cell, "Metal1", left_wire[0], drain_left.bottom, drain_left.right, drain_left.top)
    d.rect(cell, "Metal1", drain_right.left, drain_right.bottom, right_wire[1], drain_right.top)

    # INPUTS
    # A drives the left gate, whose drain is X_N.
    head_top = max(h.top for h in pair_dev.heads)
    stub_top = 0.0
    for head, x in zip(pair_dev.heads, (x_left, x_right)):
        stub_top = max(stub_top, d.via1(cell, x, d.snap(head.center().y), m1="v").upper.top)
    access = d.snap(d.rule("Vn_a") / 2 + d.rule("Vn_c1"))
    below = [k for k in range(t.tracks, 0, -1) if k not in (t.vrfn_track, t.vrfp_track)
             and t.track_y(k) + access <= stub_top + 1e-9][:t.data["pins"]["min_access"]]
    stub_bottom = d.snap(min(pair_dev.activ.bottom, stub_top - _least_stub(), t.track_y(below[-1]) - access))
    for stub in vrfn_stubs:
        if abs(stub.center().x - x_left) < 1e-6 or abs(stub.center().x - x_right) < 1e-6:
            stub_bottom = max(stub_bottom, d.snap(stub.top + space2))
    _need(stub_top - stub_bottom >= _least_stub() - 1e-9, "an input stub is too short above the VRFN stub", Crowded)
    inputs = [_stub(cell, t, x_left, stub_bottom, stub_top, "A"), _stub(cell, t, x_right, stub_bottom, stub_top, "A_N")]

    # CROSSOVER
    # X_N rises on the left and crosses to the right track, X rises on the right and crosses back, so
    # that the outputs end P left of N like the inputs.
    wire = 2 * pad_short
    y_low = d.snap_up(max(head_top + space1 + wire / 2, stub_top + space2 + m2_end))
    y_high = d.snap_up(y_low + wire + space1)
    d.rect(cell, "Metal1", left_wire[0], drain_left.bottom, left_wire[1], y_low + wire / 2)
    d.rect(cell, "Metal1", left_wire[0], y_low - wire / 2, x_right, y_low + wire / 2)
    low_via = d.via1(cell, x_right, y_low, m1="h")
    d.rect(cell, "Metal1", right_wire[0], drain_right.bottom, right_wire[1], y_high + wire / 2)
    d.rect(cell, "Metal1", x_left, y_high - wire / 2, right_wire[1], y_high + wire / 2)
    d.via1(cell, x_left, y_high, m1="h")
    _need(right_wire[0] - low_via.lower.right >= space1 - 1e-9, "the crossover is too tight")

    # LOADS
    load_y = d.snap(load_top - load_shape.activ.height())
    load_dev = d.mos(cell, load.model, 2 * load.w, load.l, load_fingers, at=(load_x, load_y), head="bottom",
                     nwell=False, stretch=False)
    load_bar = load_dev.heads[0]
    _need(load_bar.bottom - (y_high + wire / 2) >= space1 - 1e-9, "the loads' gate bar crowds the crossover", Crowded)
    supplies = [r for i, r in enumerate(load_dev.regions) if i not in load_drains]
    for supply in supplies:
        d.rect(cell, "Metal1", supply.left, supply.top, supply.right, height)
    drain_y = d.snap(load_dev.activ.center().y)
    tops = []
    for index, x in zip(load_drains, (x_left, x_right)):
        strip = load_dev.regions[index]
        via = d.via1(cell, x, drain_y, m1="h")
        jog = db.DBox(min(strip.left, via.lower.left), via.lower.bottom, max(strip.right, via.lower.right), via.lower.top)
        # A short drain reaches the minimum area by a longer jog, away from the supply it sits beside.
        short = d.rule("M1_d") - strip.area() - jog.area() + (strip & jog).area()
        if short > 0:
            extra = d.snap_up(short / jog.height())
            if index < middle:
                jog = db.DBox(d.snap(jog.left - extra), jog.bottom, jog.right, jog.top)
            else:
                jog = db.DBox(jog.left, jog.bottom, d.snap(jog.right + extra), jog.top)
            _need(jog.left >= space1 / 2 and jog.right <= f.width - space1 / 2, "a load drain jog reaches the cell edge")
        d.draw(cell, "Metal1", jog)
        for supply in supplies:
            gap = max(jog.left - supply.right, supply.left - jog.right)
            _need(gap >= space1 - 1e-9, "a load drain crowds a load supply")
        tops.append(via.upper.top)
    outputs = [_stub(cell, t, x_left, d.snap(y_high - m2_end), max(tops), "X"),
               _stub(cell, t, x_right, d.snap(y_low - m2_end), max(tops), "X_N")]

    # VRFP
    d.rect(cell, "Metal1", load_bar.right, load_bar.bottom, x_bias + pad_long, load_bar.top)
    gate_via = d.via1(cell, x_bias, d.snap(load_bar.center().y), m1="h")
    bias = d.via2(cell, x_bias, t.vrfp_y)
    low, high = _lengthen(min(gate_via.upper.bottom, bias.lower.bottom), max(gate_via.upper.top, bias.lower.top))
    _stub(cell, t, x_bias, low, high)

    # PIN ACCESS
    for stub in inputs + outputs:
        _need(len(access_tracks(t, stub, (t.vrfn_track, t.vrfp_track))) >= t.data["pins"]["min_access"],
              f"the pin stub at x = {stub.center().x} crosses too few free Metal3 tracks", Crowded)
    _need(high <= height - t.m2_end_inset + 1e-9, "the VRFP stub reaches the top edge")
    return cell


def cells(template):
    return {f"mcml_buf_{drive}": (lambda layout, t, drive=drive: buf(layout, t, drive)) for drive in (1, 2)}
