import json

import pytest

import rulecheck


@pytest.fixture(scope="session")
def kit_json(kit_drc):
    return kit_drc / "rule_decks" / "sg13g2_tech_default.json"


@pytest.fixture(scope="session")
def extra_rules(kit_drc):
    return kit_drc / "docs" / "extra_rules.md"


def test_table_matches_kit(rules_file, kit_json, extra_rules):
    assert rulecheck.mismatches(rules_file, kit_json, extra_rules) == []


def test_table_holds_the_rules_the_cells_use(rules_file):
    table = rulecheck.read_table(rules_file)
    wanted = (
        "Act.a Act.b Act.d Gat.a Gat.b Gat.c Gat.d Gat.e Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f "
        "Cnt.g1 Cnt.g2 M1.a M1.b M1.c1 M1.d M1.e M2.a M2.b M2.c M2.c1 M2.d M2.e V1.a V1.b V1.c "
        "V1.c1 NW.a NW.b NW.c NW.d NW.e NW.f pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.e pSD.f pSD.g"
    ).split()
    assert [name for name in wanted if name not in table] == []


def test_sections_match_kit(rules_file, kit_drc):
    assert rulecheck.section_mismatches(rules_file, kit_drc / "docs" / "main_rules.md") == []


def test_altered_value_is_reported(rules_file, kit_json, extra_rules, tmp_path):
    lines = rules_file.read_text().splitlines()
    altered = [line.replace("0.16 ", "0.17 ", 1) if line.startswith("Cnt.a ") else line for line in lines]
    assert altered != lines
    copy = tmp_path / "altered.txt"
    copy.write_text("\n".join(altered) + "\n")
    problems = rulecheck.mismatches(copy, kit_json, extra_rules)
    assert problems and any(problem.startswith("Cnt.a:") for problem in problems)


def test_deleted_rule_is_reported(rules_file, kit_json, extra_rules, tmp_path):
    lines = rules_file.read_text().splitlines()
    copy = tmp_path / "short.txt"
    copy.write_text("\n".join(line for line in lines if not line.startswith("Gat.c ")) + "\n")
    problems = rulecheck.mismatches(copy, kit_json, extra_rules)
    assert any("Gat_c" in problem for problem in problems)


def test_doc_only_value_is_checked(rules_file, kit_json, extra_rules, tmp_path):
    lines = rules_file.read_text().splitlines()
    altered = [line.replace("0.05 ", "0.06 ", 1) if line.startswith("M2.c1 ") else line for line in lines]
    copy = tmp_path / "altered.txt"
    copy.write_text("\n".join(altered) + "\n")
    assert any(problem.startswith("M2.c1:") for problem in rulecheck.mismatches(copy, kit_json, extra_rules))


def test_json_missing_a_key_fails(rules_file, kit_json, extra_rules, tmp_path):
    kit = json.loads(kit_json.read_text())
    del kit["drc_rules"]["Cnt_a"]
    copy = tmp_path / "kit.json"
    copy.write_text(json.dumps(kit))
    problems = rulecheck.mismatches(rules_file, copy, extra_rules)
    assert any(problem.startswith("Cnt.a:") for problem in problems)


def test_generator_reads_the_same_values(run_gen, rules_file):
    result = run_gen("--dump-rules", "--rules", rules_file)
    assert result.returncode == 0, result.stderr
    dumped = {}
    for line in result.stdout.splitlines():
        name, value = line.split()
        dumped[name] = float(value)
    table = {name: value for name, (value, _) in rulecheck.read_table(rules_file).items()}
    assert dumped == table


def test_generator_default_table_is_the_source_one(run_gen, rules_file):
    default = run_gen("--dump-rules")
    explicit = run_gen("--dump-rules", "--rules", rules_file)
    assert default.returncode == 0, default.stderr
    assert default.stdout == explicit.stdout
