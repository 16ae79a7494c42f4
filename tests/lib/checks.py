#------------------------------------------------------------------------------
# checks.py  counters and checks shared by the Python tests
#------------------------------------------------------------------------------
import sys

passed = 0
failed = 0


def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name} {detail}")


# Prints the summary line and exits non-zero on any failure.
def summary():
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
