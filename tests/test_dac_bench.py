import pytest

from test_core_bench import device_line, sizes


@pytest.mark.parametrize("bench_name, cell, name, subckt", [
    ("XTD", "cells/tail_diode.spice", "XTD", "tail_diode"),
    ("XMBR", "cells/miller_buffer.spice", "XMB", "miller_buffer"),
    ("XMBO", "cells/miller_buffer.spice", "XMB", "miller_buffer"),
])
def test_dac_bench_loads_are_the_diodes_of_their_cells(bench_name, cell, name, subckt):
    bench = device_line("benches/dac.sp", bench_name)
    device = device_line(cell, name, subckt)
    assert sizes(bench) == sizes(device)
    assert bench[1] == bench[2], f"{bench_name} is not wired as a diode"

