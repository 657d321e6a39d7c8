import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import template  # noqa: E402
from run import CORNERS, SpiceError, corner_header, ngspice  # noqa: E402

# The tail takes IB from a diode of its own size. VRFP is swept until the on side sits exactly one
# swing below VDD, which is what the replica in the bias cell does at every corner.
DECK = """* mcml_buf_1 sizing point
{header}
vdd vdd 0 {vdd}
vrfp vrfp 0 0.3
va a 0 {vdd}
van a_n 0 {vlow}
iref vdd nb {ib}
xdiode nb nb 0 0 sg13_lv_nmos w={wt}u l={lt}u ng={ngt} m=1

* GATE
xload_x x vrfp vdd vdd sg13_lv_pmos w={wl}u l={ll}u ng={ngl} m=1
xload_xn x_n vrfp vdd vdd sg13_lv_pmos w={wl}u l={ll}u ng={ngl} m=1
xpair_on x_n a s 0 sg13_lv_nmos w={wp}u l={lp}u ng={ngp} m=1
xpair_off x a_n s 0 sg13_lv_nmos w={wp}u l={lp}u ng={ngp} m=1
{lower}
xtail t nb 0 0 sg13_lv_nmos w={wt}u l={lt}u ng={ngt} m=1

.control
set num_threads=1
dc vrfp 0 {vdd} 0.001
meas dc vrfp_v when v(x_n)={vlow}
alter vrfp = vrfp_v
op
let i_on = @n.xpair_on.nsg13_lv_nmos[ids]
let i_tail_ua = 1e6 * @n.xtail.nsg13_lv_nmos[ids]
let swing = v(x) - v(x_n)
let share = i_on / @n.xtail.nsg13_lv_nmos[ids]
let pair_margin = @n.xpair_on.nsg13_lv_nmos[vds] - @n.xpair_on.nsg13_lv_nmos[vdss]
let tail_margin = @n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss]
let triode_margin = abs(@n.xload_xn.nsg13_lv_pmos[vdss]) - ({vdd} - v(x_n))
print swing share i_tail_ua pair_margin tail_margin triode_margin
.endc
.end
"""
# Two levels: a lower pair device with its gate at VDD, acting as the switch under the upper pair.
LOWER = """xlower s vdd t 0 sg13_lv_nmos w={wp}u l={lp}u ng={ngp} m=1
xlower_off x {vlow} t 0 sg13_lv_nmos w={wp}u l={lp}u ng={ngp} m=1"""
KEYS = {"pair": ("wp", "lp", "ngp"), "tail": ("wt", "lt", "ngt"), "load": ("wl", "ll", "ngl")}


def point(corner, sizes, folder, ib, swing, two_level):
    header, vdd = corner_header(corner)
    vlow = round(vdd - swing, 6)
    lower = LOWER.format(vlow="vlow_src", **sizes) if two_level else "vs s t 0"
    if two_level:
        lower += f"\nvlo vlow_src 0 {vlow}"
    deck = DECK.format(header=header, vdd=vdd, vlow=vlow, ib=ib, lower=lower, **sizes)
    return ngspice(deck, folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--two-level", action="store_true")
    parser.add_argument("size", nargs="*", help="overrides such as wt=1.5")
    args = parser.parse_args()
    t = template.load()
    sizes = {}
    for role, (w, l, ng) in KEYS.items():
        device = t.device(role)
        sizes.update({w: device.w, l: device.l, ng: device.ng})
    sizes.update(dict(arg.split("=") for arg in args.size))
    ib, swing = t.data["operating"]["ib"], t.data["operating"]["swing"]
    with ThreadPoolExecutor(2) as pool:
        jobs = {c: pool.submit(point, c, sizes, Path(args.out) / c, ib, swing, args.two_level) for c in CORNERS}
    print(" ".join(f"{k}={v}" for k, v in sizes.items()), "two levels" if args.two_level else "one level")
    for corner, job in jobs.items():
        print(corner, " ".join(f"{k}={v:.4g}" for k, v in job.result().items()))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        sys.exit(f"buf_sizing: {error}")
