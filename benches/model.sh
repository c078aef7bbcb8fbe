#!/usr/bin/env bash
# model bench: fit, agreement and record
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 model/fit.py "$@"
