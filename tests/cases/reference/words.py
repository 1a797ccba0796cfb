"""CI reference run, part 4 of 4: plain Python work of the kind the tests do
between tool runs (reading numbers from text, sorting, formatting).  Fixed:
never edited (docs/ci.md, "The reference run")."""
import re

NUMBER = re.compile(r"[-+]?\d+\.\d+")
values = [((i * 7919) % 10007) / 97.0 for i in range(200_000)]
total = 0.0
for rnd in range(2):
    text = "\n".join(f"  index_1 (\"{v:.6f}, {v * 2:.6f}\");" for v in values)
    read = [float(x) for x in NUMBER.findall(text)]
    total += sum(sorted(read)[::1000])
print(f"reference words {len(read)} {total:.3f}")
