# Test cases

The `.txt` files here were written by `tests/make_cases.py` and can be rewritten with `python tests/make_cases.py`. `test_read.py` checks that the files still match the generator. They are short ngspice `wrdata` files (eight outputs and `i(vdd)`, twelve rows) with one defect each, plus the clean `short.txt` they are cut from. Longer waveforms for the phase, settle and command tests are made by the generator at test time and are not stored.

The `schematic_*.py` files are cell tables for `test_schematics.py`. Three of them draw and netlist cleanly (`schematic_groups.py` also places its devices in titled groups), and the generator must refuse the other three.
