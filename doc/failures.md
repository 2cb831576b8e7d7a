# Design failures

Each entry is a design failure met while building Whalock, with its cause and the fix.

