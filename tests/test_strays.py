"""Short tests of the extracted pole-zero capacitances: a known answer, terminals in either
order, and netlists that must fail."""
import pytest

from girnel import strays

UNIT = strays.CAP_AREA * 2e-6 * 2e-6 + strays.CAP_EDGE * 8e-6      # one 2 um square of cap_cmim

NETLIST = """* preamp, extracted by Magic
.subckt preamp VDD VSS IN FB OUT SHI VBN VCN VBP VCP VGF
X0 SHI VGF OUT VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u
X1 OUT VGF SHI VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u
X2 FB VGF OUT VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u
X3 OUT FB cap_cmim l=2u w=2u
X4 OUT SHI cap_cmim l=2u w=2u
X5 SHI OUT cap_cmim l=2u
+ w=2u
X6 VSS VSS cap_cmim l=2u w=2u
Cw0 FB OUT 0.2f
Cw1 IN OUT 1e-16
Cw2 OUT SHI 3e-15
Cw3 OUT VSS 2e-14
.ends preamp
"""


def test_known_answer():
    v = strays.capacitances(NETLIST)
    assert v['cf'] == pytest.approx(UNIT)
    assert v['cpz'] == pytest.approx(2 * UNIT)
    assert v['cf_stray'] == pytest.approx(0.3e-15)
    assert v['cpz_stray'] == pytest.approx(3e-15)
    assert (v['mf'], v['mpz']) == (1, 2)
    r = strays.report(v)
    assert r['cpz_cf_drawn'] == pytest.approx(2.0)
    assert r['cpz_cf_extracted'] == pytest.approx((2 * UNIT + 3e-15) / (UNIT + 0.3e-15))
    assert r['mpz_mf'] == pytest.approx(2.0)


def test_terminals_in_either_order():
    swapped = (NETLIST.replace('X3 OUT FB', 'X3 FB OUT').replace('Cw0 FB OUT', 'Cw0 OUT FB')
               .replace('Cw2 OUT SHI', 'Cw2 SHI OUT').replace('X2 FB VGF OUT', 'X2 OUT VGF FB'))
    assert strays.capacitances(swapped) == pytest.approx(strays.capacitances(NETLIST))


@pytest.mark.parametrize("bad", [
    NETLIST.replace('0.2f', '0.2q'),                     # garbled value
    NETLIST.replace('.ends preamp', ''),                 # cut short
    NETLIST.replace('X3 OUT FB cap_cmim l=2u w=2u', ''), # no Cf
    NETLIST.replace('X4 OUT SHI cap_cmim l=2u w=2u', 'X4 OUT SHI cap_cmim l=2u'),
    '',
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(strays.StrayError):
        strays.capacitances(bad)
