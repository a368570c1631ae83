# The channel's configuration with one more bench, which the measurement tests run at ff_cold:
# the held benches' settle cut at the end of the reset run (3 us), without the runs that
# continue it. The settle's own bound must fail it there.
include = "signoff/mudif.toml"

[[bench]]
name = "settle_3us"
command = "build/venv/bin/python tests/cases/settle_3us.py"
cell = ["mudif_bias", "mudif_cmloop", "mudif_intcore", "mudif_drv", "mudif_load"]
