# An empty input file, which must fail
# expect failure is empty
import sys

open(sys.argv[1], "w").close()
