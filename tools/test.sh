#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source tools/setup.sh
echo "== signoff/pending"
cat signoff/pending
make test
