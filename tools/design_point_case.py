# ==============================================================================
# design_point_case.py  Case file of a study run for the point model's test
# ==============================================================================
"""Usage: design_point_case.py SPEC_DIR RUN R1_OHM GM_ID LEVEL > tests/cases/design_point/run_X.toml"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast", "slow_passives_low", "slow_cold", "fast_hot")


def figure(root, bench, corner, name):
    for log in ("run.log", "post.log"):
        path = root / bench / corner / log
        if path.exists():
            found = re.search(rf"^{re.escape(name)} = +(\S+)", path.read_text(), re.M)
            if found:
                return float(found.group(1))
    raise SystemExit(f"{root}: no {name} from {bench} at {corner}")


def margin(root, corner, leaf):
    text = (root / "study_section" / corner / "run.log").read_text()
    found = re.search(rf"^saturation: \w+ {re.escape(leaf)}\S* margin_mv (\S+)", text, re.M)
    if not found:
        raise SystemExit(f"{root}: no saturation margin of {leaf} at {corner}")
    return float(found.group(1))


def main(spec, run, r1, gm_id, level):
    root = Path(spec)
    lines = [f"# Figures of run {run} of the section's study, taken from {spec} by",
             "# tools/design_point_case.py", "",
             "[point]", f"r1_ohm = {float(r1):g}", f"gm_id  = {float(gm_id):g}", f"level  = {float(level):g}", ""]
    for corner in CORNERS:
        lines += [f"[corner.{corner}]",
                  f"tail_mv       = {margin(root, corner, 'xta.xtailz'):.1f}",
                  f"nmos_mv       = {margin(root, corner, 'xta.xmiroutcz'):.1f}",
                  f"stack_mv      = {margin(root, corner, 'xta.xpairz1.xb1') + margin(root, corner, 'xta.xcasbz'):.1f}",
                  f"stage_ua      = {figure(root, 'op_branches', corner, 'stage_tails_ua') + figure(root, 'op_branches', corner, 'stage_bias_ua'):.1f}",
                  f"r1_pair_ua    = {figure(root, 'op_branches', corner, 'r1_pair_ua'):.1f}",
                  f"divider_ua    = {figure(root, 'op_branches', corner, 'divider_ua'):.2f}",
                  f"cp_ff         = {figure(root, 'study_section', corner, 'cp_ff'):.1f}",
                  f"stage_thd_pct = {figure(root, 'study_stage', corner, 'stage_thd_pct'):.3f}", ""]
    print("\n".join(lines), end="")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
