# Python measurements and their tests
.PHONY: pytest
pytest:
	/usr/bin/python3 -m pytest -q tests
