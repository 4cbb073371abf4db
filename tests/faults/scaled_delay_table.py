# Deliberate test bug: scales the cell_rise table of Q from CLK of sg13g2_dfrbp_1 in the
# merged tt library by 1.2, so that the unseen-point check must find its points over the bound.
import re
import sys

path = "build/lib/tt/nipcharge_tt.lib"
text = open(path).read()

cell = text.index("cell (sg13g2_dfrbp_1)")
pin = text.index("pin (Q)", cell)
timing = text.index('related_pin : "CLK"', pin)
table = text.index("cell_rise (", timing)
start = text.index("values (", table)
end = text.index(");", start)


def scaled(match):
    return "%.10g" % (float(match.group(0)) * 1.2)


body = re.sub(r"-?\d+(\.\d+)?([eE][-+]?\d+)?", scaled, text[start + len("values ("):end])
if body == text[start + len("values ("):end]:
    sys.exit("no value of the table was scaled")
open(path, "w").write(text[:start + len("values (")] + body + text[end:])
