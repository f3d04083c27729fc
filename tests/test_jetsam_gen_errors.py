from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def out(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "lef").mkdir()
    return tmp_path


def leftovers(*folders):
    return sorted(str(path) for folder in folders if folder.is_dir() for path in folder.iterdir())


def assert_refused(result, *phrases):
    assert result.returncode in (1, 2), result
    message = result.stderr.strip()
    assert message.startswith("jetsam-gen: "), message
    assert "\n" not in message, message
    for phrase in phrases:
        assert phrase in message, message


def test_unknown_cell(run_gen, out):
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "jetsam_tapcap", "no_such_cell")
    assert_refused(result, "unknown cell 'no_such_cell'")
    assert leftovers(out / "gds", out / "lef") == []


def test_unknown_option(run_gen, out):
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "--colour")
    assert_refused(result, "--colour")
    assert leftovers(out / "gds", out / "lef") == []


def test_missing_output_folder(run_gen, out):
    result = run_gen("--gds", out / "absent", "--lef", out / "lef")
    assert_refused(result, str(out / "absent"))
    assert leftovers(out / "lef") == []
    assert not (out / "absent").exists()


def test_output_folder_under_a_file(run_gen, out):
    # a folder under a regular file is unwritable even for root
    blocker = out / "plain_file"
    blocker.write_text("not a folder\n")
    for gds, lef in ((blocker / "gds", out / "lef"), (out / "gds", blocker / "lef")):
        result = run_gen("--gds", gds, "--lef", lef)
        assert_refused(result, "output folder")
        assert leftovers(out / "gds", out / "lef") == []
    assert blocker.read_text() == "not a folder\n"


def test_rule_missing(run_gen, out, rules_file):
    short = out / "short_rules.txt"
    short.write_text("".join(line for line in rules_file.read_text().splitlines(True)
                             if not line.startswith("Cnt.a ")))
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "--rules", short)
    assert_refused(result, "rule table has no rule 'Cnt.a'")
    assert leftovers(out / "gds", out / "lef") == []


def test_rules_file_missing(run_gen, out):
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "--rules", out / "absent.txt")
    assert_refused(result, str(out / "absent.txt"))
    assert leftovers(out / "gds", out / "lef") == []


@pytest.mark.parametrize("case, phrase", [
    ("rules_garbled.txt", ":3: rule 'M1.b'"),
    ("rules_unit_suffix.txt", ":2: rule 'M1.a'"),
    ("rules_twice.txt", ":3: rule 'M1.a' is given twice"),
])
def test_rules_file_garbled(run_gen, out, case, phrase):
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "--rules", CASES / case)
    assert_refused(result, phrase)
    assert leftovers(out / "gds", out / "lef") == []


def test_rules_file_is_a_folder(run_gen, out):
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "--rules", out / "gds")
    assert_refused(result)
    assert leftovers(out / "gds", out / "lef") == []


def test_gds_that_cannot_be_moved_into_place(run_gen, out):
    # a folder in the way of the final name makes the rename fail after the temporary is written
    (out / "gds" / "jetsam_tapcap.gds").mkdir()
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "jetsam_tapcap")
    assert_refused(result, "jetsam_tapcap.gds")
    assert leftovers(out / "gds", out / "lef") == [str(out / "gds" / "jetsam_tapcap.gds")]


def test_lef_failure_takes_its_gds_along(run_gen, out):
    (out / "lef" / "jetsam_tapcap.lef").mkdir()
    result = run_gen("--gds", out / "gds", "--lef", out / "lef", "jetsam_tapcap")
    assert_refused(result, "jetsam_tapcap.lef")
    assert leftovers(out / "gds") == []
    assert leftovers(out / "lef") == [str(out / "lef" / "jetsam_tapcap.lef")]
