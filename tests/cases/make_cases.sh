#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# make_cases.sh   Regenerates the raw-file test cases with ngspice
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
ngspice -b known.sp > /dev/null
ngspice -b stress_case.sp > /dev/null
