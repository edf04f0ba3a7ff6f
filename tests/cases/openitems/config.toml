# open-items test configuration
[library]
cells = ["capunit", "capbank6"]

[[bench]]
name = "bank"
deck = "benches/bank.sp"

[[fault]]
name = "stale_view"
patch = "tests/faults/stale_view.patch"
fails = "rebuilt"
