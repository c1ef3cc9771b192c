#!/usr/bin/env bash
# Stand-in for ibra that fails every call
# It prints STUB_MESSAGE on stderr and exits with STUB_STATUS.
echo "$STUB_MESSAGE" >&2
exit "${STUB_STATUS:?ibra_stub: STUB_STATUS is not set}"
