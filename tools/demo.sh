#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source tools/setup.sh
make demo
