import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def passives(text):
    """Sizes of the integrating capacitors and banks, in the order they appear."""
    sizes = []
    for line in text.splitlines():
        match = re.match(r"X(C[AB]\w*|B[AB]\w*)\s.*\b(cap_cmim|benga_bank)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            sizes.append((match[1][:2], match[2], match[3], match[4]))
    return sizes


def test_cmfb_bench_keeps_the_biquad_passives():
    # The cmfb bench wires its own copy of the biquad so that it can open the
    # common-mode loops; its capacitors and banks must stay those of the product.
    biquad = passives((ROOT / "spice/benga_biquad.spice").read_text())
    bench = passives((ROOT / "benches/cmfb.sp").read_text())
    assert len(biquad) == 6
    assert sorted(bench) == sorted(biquad * 2)  # one biquad for each range


def test_passives_parser_sees_a_changed_size():
    text = (ROOT / "spice/benga_biquad.spice").read_text()
    changed = text.replace("w=22.3u l=22.3u", "w=22.4u l=22.4u", 1)
    assert sorted(passives(changed)) != sorted(passives(text))
