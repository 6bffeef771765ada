# Design failures

Each failure met while building varclk: what went wrong, its cause and the fix. Newest last. The
runs named are `signoff sim signoff/varclk.toml BENCH --corner C` unless the note says otherwise.
