# set-up: a failed pip install hidden, and no install outside CI

What failed: `make test` failed on a fresh machine (a python3 without pytest): only `.ci/run`
installed the Python packages, and it did so as `pip install ... | grep -v ... || true`, so a
failed install went on silently and the failure showed later as a missing module.

Cause: the install step was CI's alone and its exit status was thrown away (the `|| true` was
there because `grep -v` exits 1 when it prints nothing).

Fix: requirements.txt pins what the project imports (numpy 2.4.6, scipy 1.17.1, matplotlib
3.11.2, pytest 9.2.0, cocotb 2.1.0, the versions on this machine); `make setup` installs it with
pip's own output and exit status (the root warning is silenced by PIP_ROOT_USER_ACTION=ignore,
not by a filter), `make test` runs it first, and `.ci/run` calls `make setup`. Tried in a fresh
venv first on PATH with an empty HOME: `make setup`, `make cells`, `make test` passed; with
PIP_NO_INDEX=1 (no package reachable) `make setup`, `make test` and `.ci/run` stopped at the
install with pip's error. Debian's own /usr/bin/python3 is externally managed: there `make
setup` stops with pip's error and the README says to use a venv.
