"""layout/sim_netlist.py: dummies dropped, parallel units merged, every device named by its nets."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import sim_netlist as S  # noqa: E402

NET = """.subckt core VDD VSS PG DF D2
X7 VDD PG DF VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=18u
X3 DF PG VDD VDD sg13_lv_pmos ad=3p pd=4u as=3p ps=4u w=2u l=18u
X9 VDD PG D2 VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=18u
X11 VDD PG D2 VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=18u
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=4u
C1 PG VSS 1f
.ends core
"""


def test_parallel_units_merge_under_their_nets_name():
    out, dropped = S.reduce(NET.splitlines())
    mos = [l for l in out if l.lower().startswith("x")]
    assert dropped == 1
    # X7 and X3 are one device of two units (drain and source in either order), junctions averaged
    assert mos[0].split()[0] == "xpmos_pg_df_vdd" and "m=2" in mos[0] and "ad=2e-12" in mos[0]
    # the same nets with another width: a separate device, its name suffixed
    assert mos[1].split()[0] == "xpmos_pg_d2_vdd" and "m=1" in mos[1]
    assert mos[2].split()[0] == "xpmos_pg_d2_vdd_2" and "w=1u" in mos[2]
    assert "C1 PG VSS 1f" in out


def test_names_do_not_follow_magics_numbers():
    renumbered = NET.replace("X7 ", "X70 ").replace("X3 ", "X30 ")
    a = [l.split()[0] for l in S.reduce(NET.splitlines())[0] if l.lower().startswith("x")]
    b = [l.split()[0] for l in S.reduce(renumbered.splitlines())[0] if l.lower().startswith("x")]
    assert a == b


def test_unknown_line_fails():
    with pytest.raises(S.NetlistError):
        S.reduce(NET.replace("C1 PG VSS 1f", "L1 PG VSS 1n").splitlines())
