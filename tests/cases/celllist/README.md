# Cell-list cases

Configurations written for tests/test_celllist.py.

| File              | What it holds                                             |
|-------------------|-----------------------------------------------------------|
| two_drawn.toml    | three cells, the last with `layout = ""`                  |
| block.toml        | two cells of two_drawn.toml and two new ones, three with `layout = ""` |
| unlisted.toml     | a `[[cell]]` table with `layout = ""` for an unlisted cell |
| twice.toml        | one cell listed twice                                     |
| no_library.toml   | no `[library]` table                                      |
| garbled.toml      | a line that is not TOML                                   |
