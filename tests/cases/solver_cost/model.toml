# ============================================================================
# model.toml  Cost model of round figures for the reader's tests
# ============================================================================

options              = ["klu", "reltol=1e-4", "trtol=1"]
seconds_per_equation = 2.0e-6
seconds_per_mos      = 5.0e-6
equations            = [300, 400]
mos                  = [80, 100]
