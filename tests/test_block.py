import dataclasses
import re
from pathlib import Path

import pytest

from kappa_hold import block, catalogue
from kappa_hold.block import COPIES, KIT_FLOP, TAPS, BlockError

CASES = Path(__file__).parent / "cases" / "block"


def instances(text):
    return re.findall(r"^\s+(\S+) u_stage_\d+ ", text, re.MULTILINE)


def test_one_drawn_cell_takes_half_the_stages():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    cells = instances(block.text([cell], {cell.name}))
    assert len(cells) == 2 * COPIES
    assert cells.count(cell.name) == COPIES
    assert cells.count(KIT_FLOP) == COPIES


def test_every_drawn_cell_and_no_other_appears_copies_times_at_least():
    drawn = catalogue.drawn()
    text = block.text(drawn, {cell.name for cell in drawn})
    cells = instances(text)
    for cell in drawn:
        assert cells.count(cell.name) >= COPIES
    for cell in catalogue.CELLS:
        if not cell.drawn:
            assert cell.name not in text
    # kh_lp and kit flops take turns, so each kh_lp cell drives and is driven by kit logic
    assert all((name == KIT_FLOP) == (k % 2 == 1) for k, name in enumerate(cells))


def test_reset_cells_take_the_block_reset():
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    text = block.text([cell], {cell.name})
    assert len(re.findall(r"kh_lp__dfrtp_tg_1 u_stage_\d+ \(.*\.RESET_B\(rst_n\)", text)) == COPIES


def test_a_cell_with_no_layout_stops_the_block():
    drawn = catalogue.drawn()
    with pytest.raises(BlockError, match="no layout for kh_lp__dfxtp_c2mos_1"):
        block.text(drawn, {cell.name for cell in drawn} - {"kh_lp__dfxtp_c2mos_1"})


def test_a_cell_with_pins_the_block_cannot_wire_stops_it():
    cell = catalogue.get("kh_lp__dfstp_tg_1")
    with pytest.raises(BlockError, match="no wiring"):
        block.text([cell])


def test_a_chain_with_no_taps_stops_the_block():
    cells = [dataclasses.replace(catalogue.get("kh_lp__dfxtp_tg_1"), name=f"kh_lp__dfxtp_tg_{k}") for k in range(10)]
    with pytest.raises(BlockError, match=f"no taps for an LFSR of {20 * COPIES}"):
        block.stages(cells)


def period(n, taps):
    state, mask, count = 0, (1 << n) - 1, 0
    shifts = [t - 1 for t in taps]
    while True:
        parity = 0
        for s in shifts:
            parity ^= state >> s
        state = ((state << 1) | (~parity & 1)) & mask
        count += 1
        if state == 0:
            return count


@pytest.mark.parametrize("n", [8, 16, 24])
def test_the_shorter_registers_return_after_2n_minus_1_clocks(n):
    # the all-zero state after clear returns after 2^n - 1 clocks
    assert period(n, TAPS[n]) == 2 ** n - 1


def primes(n):
    """The prime factors of n, by trial division."""
    found, k = set(), 2
    while k * k <= n:
        while n % k == 0:
            found.add(k)
            n //= k
        k += 1
    if n > 1:
        found.add(n)
    return found


def power(x, e, poly, n):
    """x^e modulo poly over GF(2), polynomials as integers."""
    def times(a, b):
        out = 0
        while b:
            if b & 1:
                out ^= a
            b >>= 1
            a <<= 1
            if a >> n & 1:
                a ^= poly
        return out
    result = 1
    while e:
        if e & 1:
            result = times(result, x)
        x = times(x, x)
        e >>= 1
    return result


def maximal(n, taps):
    """Whether the register's polynomial is primitive: x has order 2^n - 1 modulo it."""
    poly = 1
    for t in taps:
        poly |= 1 << t
    period = 2 ** n - 1
    return power(2, period, poly, n) == 1 and all(power(2, period // q, poly, n) != 1 for q in primes(period))


@pytest.mark.parametrize("n", sorted(TAPS))
def test_every_register_length_of_the_table_is_maximal(n):
    assert maximal(n, TAPS[n])


@pytest.mark.parametrize("n", [8, 16])
def test_the_order_test_agrees_with_the_clocked_register(n):
    # taps n and n - 1 give a shorter cycle (63 of 255 at 8, 255 of 65535 at 16) and fail both ways
    short = (n, n - 1)
    assert period(n, short) < 2 ** n - 1
    assert not maximal(n, short)
    assert maximal(n, TAPS[n])


# the placed cases hold four instances of the cell, so they are judged at four copies
def test_orientations_of_a_placed_def():
    placed = block.orientations((CASES / "placed.def").read_text())
    assert placed == {"kh_lp__dfxtp_tg_1": {"N": 2, "FS": 2}}
    assert block.check_orientations(placed, [catalogue.get("kh_lp__dfxtp_tg_1")], copies=4) == []


def test_a_cell_in_rows_of_one_orientation_fails():
    placed = block.orientations((CASES / "one_row.def").read_text())
    errors = block.check_orientations(placed, [catalogue.get("kh_lp__dfxtp_tg_1")], copies=4)
    assert errors == ["kh_lp__dfxtp_tg_1 has no instance in an FS row"]
    placed = {"kh_lp__dfxtp_tg_1": {"N": 0, "FS": COPIES}}
    errors = block.check_orientations(placed, [catalogue.get("kh_lp__dfxtp_tg_1")])
    assert errors == ["kh_lp__dfxtp_tg_1 has no instance in an N row"]


def test_a_cell_placed_one_time_short_fails():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    assert block.check_orientations({cell.name: {"N": COPIES // 2, "FS": COPIES // 2 - 1}}, [cell]) == [
        f"{cell.name} is placed {COPIES - 1} times, not {COPIES}"]
    assert block.check_orientations({cell.name: {"N": COPIES // 2, "FS": COPIES // 2}}, [cell]) == []
    assert f"kh_lp__dfxtp_c2mos_1 is placed 0 times, not {COPIES}" in block.check_orientations(
        {}, [catalogue.get("kh_lp__dfxtp_c2mos_1")])


@pytest.mark.parametrize("case, message", [
    ("garbled.def", "unread DEF component"),
    ("miscounted.def", "declares 7 components and lists 6"),
])
def test_a_garbled_def_fails(case, message):
    with pytest.raises(BlockError, match=message):
        block.orientations((CASES / case).read_text())


def test_a_def_without_components_fails():
    with pytest.raises(BlockError, match="no COMPONENTS"):
        block.orientations("VERSION 5.8 ;\nEND DESIGN\n")


def test_a_missing_def_fails(tmp_path):
    assert block.main(["orientations", str(tmp_path / "none.def")]) == 1
