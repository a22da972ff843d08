include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["lah_core", "lah_trim"]

# drawn core
[[cell]]
name = "lah_core"
parasitics = "c"   # capacitance only

[[bench]]
name = "decide"
command = "tclsh benches/detector.tcl decide"
cell = [
    "lah_core",
    "lah_trim",
]

[[spec]]
name = "sign_pair"
about = "Worst untrimmed sign pair at code 12"
figure = "signpair.worst_db"
max = 0.06
unit = "dB"
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "envdet_cm"
about = "Envelope detector common-mode rejection"
figure = "envdet.cmrr_db"
min = 20
unit = "dB"
