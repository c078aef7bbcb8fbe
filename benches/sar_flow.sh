#!/usr/bin/env bash
# Trim logic flow bench
set -euo pipefail

# Keep the flow's output in the run's own folder
exec "$(dirname "$0")/../flow/run.sh" "${SIGNOFF_DIR:?run under signoff, or call flow/run.sh}/flow"
