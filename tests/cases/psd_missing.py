# No input file, which must fail
# expect failure cannot read
