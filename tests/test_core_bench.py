import re

from conftest import ROOT


def device_line(path, name, subckt=None):
    text = (ROOT / path).read_text()
    if subckt:
        text = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S).group(0)
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            return words
    raise AssertionError(f"{path}: no device {name}")


def sizes(words):
    return [words[5]] + sorted(word for word in words if "=" in word)


def test_core_bench_load_is_the_output_buffers_input_device():
    bench = device_line("benches/core.sp", "XM2")
    buffer = device_line("cells/miller_buffer.spice", "XM2", "miller_buffer")
    assert sizes(bench) == sizes(buffer)
    assert bench[2] == "vo"
