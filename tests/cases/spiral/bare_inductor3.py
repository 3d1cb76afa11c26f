import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))),
                                "layout"))

from draw import Canvas, um  # noqa: E402

# run as: klayout -zz -r bare_inductor3.py -rd turns=N -rd width=UM -rd spacing=UM -rd diameter=UM -rd out=GDS
canvas = Canvas("bare")
spiral = canvas.variant("inductor3", model="inductor3", w=um(float(width)), s=um(float(spacing)),  # noqa: F821
                        d=um(float(diameter)), nr_r=int(turns))  # noqa: F821
canvas.place(spiral, 0, 0)
canvas.write(out)  # noqa: F821
