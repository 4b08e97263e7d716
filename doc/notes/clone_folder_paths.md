# Benches in a folder with capitals or a space

In the design review's runs, a clone under a folder whose name had a capital letter failed every test-mode run with 'the counter never raised done'. ngspice lowercases the whole text of a model line, the quoted sim_args path of the d_cosim model included, so Icarus could not open the compiled counter (the run log says 'Unable to open input file'). A clone under a folder whose name had a space failed earlier, because the decks' .include lines were cut at the space ('Could not find include file'). Here, on a clone under '/tmp/Any Folder/HayGM', the sign-off command reads a plain deck's .include up to the first space even when the path is quoted (SIGNOFF ERROR: .include in benches/ac.sp: there is no file /tmp/Any).

The command benches now copy the counter's image into their run folder, where ngspice runs, and name it there without a folder, so the lowercased line still finds it. Every .include that they write is quoted. The plain decks name their includes relative to benches/, which the sign-off command resolves from the deck's own folder. tests/test_deck_paths.py writes the bench's deck lines from a folder named 'Clone Folder/HayGM', fails on a path that would be cut or lowercased, and runs the co-simulated counter from there. The counter's synthesis test reads a copy of the source by its bare name, because read_slang also takes a path with a space as two files.

From a clone at '/tmp/Any Folder/HayGM', `make rtl extract` and `make test` pass, and `signoff sim` at tt ran the block benches (ota_dc, ota_integrator, bias_dac, comparator, g_temp, code_sweep), ac, power and startup with the figures of the README. The tm and thd runs there, made with the reltol trial of the design note Test-mode run time, gave the baseline counts where they finished. The whole of .ci/run then passed on a clean clone under '/tmp/CI Run/HayGM' (commit a1da2e9), with the same figures in every row as the run of 7b9e1fc.
