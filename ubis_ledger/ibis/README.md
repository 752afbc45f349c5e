# IBIS file layer

## Design

This package writes the IBIS files the flow builds and reads them back into the same objects. The data model lives in `model.py` and every value in it is a `Number`, which holds the float and the exact token it came from. The writer prints each number with its token, so a value we never touched comes back byte for byte.

The parser runs in two steps. A lark grammar (`grammar.lark`) splits the file into keyword blocks and sorts every line into one of five kinds, which are keyword lines, subparameter lines, table rows, comment lines and blank lines. A builder then walks the blocks and fills in the data model, reading numbers with `parse_number`.

## Normal use

| Function | Result |
| --- | --- |
| `write_text(ibis_file)` | IBIS text as a string, ending with `[End]` |
| `parse_text(text, source="<text>")` | `IbisFile` |
| `parse_file(path)` | `IbisFile`, with the path as the source name in errors |
| `parse_number(text)` | `Number`, for example `2.0pF` gives 2e-12 |
| `Number.of(value, digits=6)` | `Number` with text such as `-3.65907e-02`, or `NA` for None and NaN |
| `raw_keywords(ibis_file)` | Names of the keywords kept as raw blocks |

`Number.of` rounds the value to its printed text, so a file built from it survives the round trip exactly. For every file the writer produces, `parse_text(write_text(f)) == f` and writing the result again gives the same bytes.

The writer puts the header keywords first, then each `[Component]`, each `[Model Selector]`, each `[Model]`, the raw blocks and `[End]`. It regenerates the column heading comments in tables, so the parser drops comment lines inside components and models.

Keywords and subparameter names are matched without regard to case, and an underscore counts as a space in keyword names, as IBIS allows. The writer always uses the spelling in `model.py` and `keywords.py`.

## Raw blocks

A keyword the data model does not cover is kept with its lines, up to the next keyword, as one entry of `IbisFile.raw_blocks`. The writer puts raw blocks back unchanged after the last model, so in a file from another tool they move to the end. Trailing blank lines of a raw block are not kept.

The writer refuses a raw block that starts with a keyword the parser models, because it would read back into the model.

## Errors

| Error | Raised when |
| --- | --- |
| `IbisNumberError` | A token is not an IBIS number, such as `1.2.3`, `--1` or `1e` |
| `IbisParseError` | The file breaks a rule below, or a number, row or keyword is out of place |
| `IbisWriteError` | The data model cannot be written as a file that reads back the same |

`IbisParseError` carries the source name, line number, offending line, the problem and what was expected, and its message shows all of them.

## Limits

| Rule | Limit |
| --- | --- |
| Line length | 80 characters |
| Rows in an I-V table | 100 |
| Rows in a waveform | 1000 |
| Comment character | `\|` only |
| Tabs | None |

The parser checks line length and tabs, and the writer checks all of these. A model subparameter outside `Model_type`, `Polarity`, `Enable`, `Vinl`, `Vinh`, `Vmeas`, `Vref`, `Cref`, `Rref` and `C_comp` is a parse error, since the data model has no place to keep it. Pin rows carry only the pin, signal and model columns.
