import pytest

from beicor import records

DOCUMENT = """Model
=====

.. records: codes

old table

.. end of records: codes

Text after.
"""


def test_section_is_replaced_and_the_rest_kept():
    text = records.replace_section(DOCUMENT, "codes", "new table\n")
    assert "old table" not in text
    assert "new table" in text
    assert text.startswith("Model\n=====\n")
    assert text.rstrip().endswith("Text after.")
    assert records.replace_section(text, "codes", "new table\n") == text


@pytest.mark.parametrize("text", [DOCUMENT.replace(".. end of records: codes", ""),
                                  DOCUMENT.replace(".. records: codes", ""),
                                  DOCUMENT + "\n.. records: codes\n",
                                  ".. end of records: codes\n.. records: codes\n"])
def test_missing_or_doubled_markers_fail(text):
    with pytest.raises(records.RecordError):
        records.replace_section(text, "codes", "new\n")


def test_list_table():
    table = records.list_table(["Corner", "Error (mV)"], [["tt", "0.137"], ["ss", ""]])
    assert table.splitlines()[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    assert "     - 0.137" in table
    assert "     - -" in table


def test_ragged_table_fails():
    with pytest.raises(records.RecordError):
        records.list_table(["Corner", "Error (mV)"], [["tt"]])
