# =============================================================================
# test_readme_table.py: results table splice
# =============================================================================

import pytest

from prolux.readme_table import BEGIN, END, splice

TABLE = "| Row | Worst |\n|---|---|\n| bias | 7.2 |\n"
OTHER = "| Row | Worst |\n|---|---|\n| margin | 278.4 |\n"


def test_table_replaces_the_old_one():
    readme = f"intro\n{BEGIN}\nold\n{END}\nafter\n"
    text = splice(readme, [("signoff run signoff/prolux.toml", TABLE)])
    assert "| bias | 7.2 |" in text and "old" not in text
    assert text.startswith("intro\n") and text.endswith("after\n")


def test_tables_keep_their_order_and_names():
    readme = f"{BEGIN}\n{END}\n"
    text = splice(readme, [("run one", TABLE), ("run two", OTHER)])
    assert text.index("`run one`") < text.index("| bias |") < text.index("`run two`")
    assert text.index("`run two`") < text.index("| margin | 278.4 |")


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        splice("no markers", [("run", TABLE)])


def test_empty_table_fails():
    with pytest.raises(ValueError):
        splice(f"{BEGIN}\n{END}", [("run", "no table here")])


def test_no_runs_fail():
    with pytest.raises(ValueError):
        splice(f"{BEGIN}\n{END}", [])
