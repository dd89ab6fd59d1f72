# Datasheet curves

Generated files: `make plots` (`moudet/plots.py`) drew these PNGs from the run folders of the fresh-clone CI run of commit e7ab32d (2026-12-25), with `python3 -m moudet.plots <clone>/build/signoff/moudet --run "fresh-clone CI run of commit e7ab32d, 2026-12-25" -o doc/plots`. Each names that run in its corner. Do not edit them by hand; rerun the generator.
