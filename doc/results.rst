.. Stands in for the generated table until doc/results.py is run on a whole sign-off run.

This table is written by ``doc/results.py`` (``make results``) from a whole sign-off run, and has not been generated for this edition yet. Until it is, each section below gives its figures with the run that made them, and the results table of the README gives those of the clean-clone CI run of 2026-12-22.
