"""Finding the machine's tools (no import of the rest of nutile, so `.ci/check-tools` can run
these modules with any Python 3 before the project's venv exists)."""
