import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0)
    found = {}
    for line in body.splitlines():
        if re.match(r"^[xc]", line) and not line.startswith("x1 "):
            words = line.split()
            found[words[0]] = words[1:]
    return found


def test_the_folded_pixel_is_the_pixel_eight_times():
    pixel = devices((ROOT / "spice" / "pixel.sp").read_text(), "pixel")
    folded = devices((ROOT / "bench" / "pixel_bank_folded.sp").read_text(), "pixel_eightfold")
    assert set(pixel) == set(folded)
    for name, words in pixel.items():
        if name.startswith("x"):
            assert folded[name] == words + ["m=8"]
        else:
            value = float(words[-1].rstrip("f"))
            assert folded[name][:-1] == words[:-1]
            assert float(folded[name][-1].rstrip("f")) == 8 * value


def test_the_folded_bank_has_the_bank_ports():
    bank = (ROOT / "spice" / "pixel_bank.sp").read_text().splitlines()[0]
    folded = (ROOT / "bench" / "pixel_bank_folded.sp").read_text().splitlines()[0]
    assert bank == folded
