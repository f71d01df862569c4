import pytest

from phetile.cell import Cell
from phetile.checks import centroid, guard_ring, symmetry
from phetile.primitives.guard_ring import guard_ring as draw_ring
from phetile.primitives.tap import ptap
from phetile.primitives.wire import port_label

from conftest import patched_copy, run_in

# symmetry


def netlist(tmp_path, values):
    """A netlist whose nets carry the given capacitance each, to a common net."""
    lines = [f"Cw{index} {net} vss {value}f" for index, (net, value) in enumerate(values.items())]
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell " + " ".join(values) + " vss\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


BALANCED = {"dip": 10.0, "din": 10.0, "latp": 6.0, "latn": 6.0, "outp": 2.5, "outn": 2.5, "inp": 7.0, "inn": 7.0}


@pytest.mark.parametrize("first, second", [("latp", "latn"), ("latn", "latp")])
def test_a_difference_of_exactly_the_tolerance_passes_on_either_side(tmp_path, first, second):
    values = dict(BALANCED, **{first: 6.1})
    lines, failures = symmetry.check(netlist(tmp_path, values))
    assert failures == {} and len(lines) == 4


@pytest.mark.parametrize("first, second", [("dip", "din"), ("din", "dip"), ("inn", "inp"), ("outp", "outn")])
def test_a_difference_just_past_the_tolerance_fails_on_either_side(tmp_path, first, second):
    values = dict(BALANCED, **{first: BALANCED[first] + 0.11})
    _, failures = symmetry.check(netlist(tmp_path, values))
    assert len(failures) == 1 and "0.110 fF" in list(failures.values())[0]


def test_a_missing_net_fails(tmp_path):
    values = {net: value for net, value in BALANCED.items() if net != "latn"}
    _, failures = symmetry.check(netlist(tmp_path, values))
    assert failures and "latn" in failures["symmetry:latp-latn"]


def test_a_missing_or_garbled_netlist_fails(tmp_path, capsys):
    empty = tmp_path / "pending"
    empty.write_text("")
    assert symmetry.main([str(tmp_path / "none.spice"), "--pending", str(empty)]) == 1
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt cell dip din\nCw0 dip din 1.2q\n.ends cell\n")
    assert symmetry.main([str(path), "--pending", str(empty)]) == 1
    assert "symmetry check failed" in capsys.readouterr().out


# guard ring

HOLE = (0, 0, 6000, 5000)


def block(ring=True, drop_side=None, diffusion=(1000, 1000, 3000, 2000), label=True):
    cell = Cell("block")
    cell.add("diff", *diffusion)
    if ring:
        outer = draw_ring(cell, *HOLE)
        if drop_side:
            cell.boxes = [box for box in cell.boxes if not side_of(box, drop_side)]
        if label:
            port_label(cell, "met1", "vss", outer[0] + 200, 2500)
    return cell


def side_of(box, side):
    """Shapes of the ring's side, as guard_ring draws it."""
    width = 410
    if side == "right":
        return box.x0 >= HOLE[2] and box.y0 >= HOLE[1] and box.y1 <= HOLE[3]
    if side == "top":
        return box.y0 >= HOLE[3] and box.layer in ("tap", "licon", "mcon")
    raise ValueError(side)


def checked(cell, tmp_path):
    cell.write_gds(str(tmp_path / "block.gds"))
    return guard_ring.check_cell("block", str(tmp_path))


def test_a_closed_contacted_ring_on_vss_passes(tmp_path):
    lines, failures = checked(block(), tmp_path)
    assert failures == [] and "1 hole(s)" in lines[0]


def test_a_ring_missing_a_side_fails(tmp_path):
    _, failures = checked(block(drop_side="right"), tmp_path)
    assert failures and failures[0].startswith("guard ring")


def test_a_side_without_contacts_fails(tmp_path):
    cell = block()
    cell.boxes = [box for box in cell.boxes if not (box.layer == "licon" and box.y0 >= HOLE[3])]
    _, failures = checked(cell, tmp_path)
    assert any("top side has no contact" in failure for failure in failures)


def test_a_ring_round_only_part_of_the_block_fails(tmp_path):
    _, failures = checked(block(diffusion=(4000, 1000, 8000, 2000)), tmp_path)
    assert any("diff" in failure and "outside" in failure for failure in failures)


def test_a_ring_without_the_body_label_fails(tmp_path):
    _, failures = checked(block(label=False), tmp_path)
    assert any("'vss'" in failure for failure in failures)


def test_a_block_without_a_ring_fails(tmp_path):
    cell = block(ring=False)
    ptap(cell, 0, -1000, 6000, -590)
    _, failures = checked(cell, tmp_path)
    assert failures and "no hole" in failures[0]


def test_a_missing_or_unreadable_gds_fails(tmp_path):
    _, failures = guard_ring.check_cell("block", str(tmp_path))
    assert failures and "missing" in failures[0]
    (tmp_path / "block.gds").write_text("nokit")
    _, failures = guard_ring.check_cell("block", str(tmp_path))
    assert failures and "cannot read" in failures[0]


# the planted faults change what is drawn

def drawn_in_copy(tmp_path, patch):
    copy = patched_copy(tmp_path, patch)
    run_in(copy, "from phetile.cells import double_tail_comparator as c; c.layout().write_views('out', 'the test')")
    return copy / "out"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return drawn_in_copy(tmp_path_factory.mktemp("clean"), None)


def test_the_ring_fault_removes_the_ring(clean, tmp_path):
    faulted = drawn_in_copy(tmp_path, "guard_ring_removed.patch")
    assert guard_ring.check_cell("double_tail_comparator", str(clean))[1] == []
    failures = guard_ring.check_cell("double_tail_comparator", str(faulted))[1]
    assert failures and failures[0].startswith("guard ring")


def test_the_tail_fault_narrows_the_drawn_tail(clean, tmp_path):
    faulted = drawn_in_copy(tmp_path, "tail_switch_short.patch")
    lines = {path: next(line for line in (path / "double_tail_comparator.spice").read_text().splitlines()
                        if line.startswith("XT1 ")) for path in (clean, faulted)}
    assert " W=2 " in lines[clean] and " W=0.42 " in lines[faulted]
    assert (clean / "double_tail_comparator.gds").read_bytes() != (faulted / "double_tail_comparator.gds").read_bytes()


def test_the_centroid_fault_breaks_the_comparators_pair(clean, tmp_path):
    faulted = drawn_in_copy(tmp_path, "centroid_first_row.patch")
    assert centroid.check_cell("double_tail_comparator", str(clean)).failures == []
    failures = centroid.check_cell("double_tail_comparator", str(faulted)).failures
    assert any(failure.startswith("centroids differ") for failure in failures)


# listed misses

def test_a_listed_miss_passes_and_an_unlisted_one_fails(tmp_path):
    values = dict(BALANCED, latp=7.0)
    _, failures = symmetry.check(netlist(tmp_path, values))
    pending = tmp_path / "pending"
    pending.write_text("symmetry:latp-latn   the crossed sense sources load latn\n")
    assert symmetry.main([str(netlist(tmp_path, values)), "--pending", str(pending)]) == 0
    pending.write_text("nokit:row   another check's row\n")
    assert symmetry.main([str(netlist(tmp_path, values)), "--pending", str(pending)]) == 1
    assert list(failures) == ["symmetry:latp-latn"]


def test_a_listed_row_under_which_nothing_fails_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("symmetry:dip-din   no longer true\n")
    assert symmetry.main([str(netlist(tmp_path, BALANCED)), "--pending", str(pending)]) == 1
    assert "nothing fails under it" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["symmetry:latp-latn\n", None], ids=["no_reason", "missing"])
def test_a_garbled_or_missing_pending_list_fails(tmp_path, text):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    assert symmetry.main([str(netlist(tmp_path, BALANCED)), "--pending", str(pending)]) == 1
