# Fake ngspice in pipe mode for tests/test_sequential.py
import re
import sys

# Answer each echo with fixed values; the mode damages the answers the way a broken run would
VALUES = {"delay": "2.1E-10", "final": "1.2", "nothing": ""}
mode = sys.argv[1] if len(sys.argv) > 1 else "good"
batches = 0
for line in sys.stdin:
    line = line.strip()
    if line == "quit":
        break
    match = re.fullmatch(r'echo "(.*)"', line)
    if not match:
        continue
    text = match.group(1)
    if text.startswith("end of batch"):
        batches += 1
        if mode == "crash" and batches == 2:
            sys.exit(3)
    if mode == "garbled":
        text = text.replace("$&delay", "2.1E-1O")
    if mode == "truncated" and "$&final" in text:
        continue
    if mode == "noise":
        print(f"ngspice {batches} -> {line}")
    print(re.sub(r"\$&(\w+)", lambda found: VALUES[found.group(1)], text), flush=True)
