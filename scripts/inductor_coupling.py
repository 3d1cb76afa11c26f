#!/usr/bin/env python3
"""Coupling factor between the two half windings of the octagonal tank spiral.

Each half winding is split into filaments across its width, and the partial
inductances are summed with the Neumann integral over short straight
segments. Crossings and leads are left out.
"""

import argparse

import numpy as np

MU0 = 4e-7 * np.pi


def half_turn(flat, side, step=0.5e-6):
    """Centre line of one half of an octagon of flat-to-flat width `flat`, as points."""
    radius = flat / 2 / np.cos(np.pi / 8)
    angles = np.deg2rad(22.5 + 45 * np.arange(9))
    vertices = np.c_[radius * np.cos(angles), radius * np.sin(angles)]

    # whole loop, counter-clockwise from the top midpoint
    corners = [np.array([0, flat / 2])]
    corners += [vertices[k % 8] for k in range(2, 9)]
    corners.append(np.array([0, flat / 2]))

    pieces = []
    for start, end in zip(corners[:-1], corners[1:]):
        count = max(1, int(np.ceil(np.linalg.norm(end - start) / step)))
        t = np.linspace(0, 1, count + 1)
        pieces.append(start + (end - start) * t[:, None])
    path = np.vstack([piece if i == 0 else piece[1:] for i, piece in enumerate(pieces)])

    bottom = np.argmin(np.linalg.norm(path - np.array([0, -flat / 2]), axis=1))
    return path[: bottom + 1] if side == "left" else path[bottom:]


def filaments(flat, side, width, count):
    offsets = (np.arange(count) + 0.5) / count * width - width / 2
    return [half_turn(flat + 2 * offset, side) for offset in offsets]


def mutual(path_a, path_b, radius):
    """Neumann integral between two polylines, with a filament radius against the singularity."""
    mid_a = (path_a[1:] + path_a[:-1]) / 2
    mid_b = (path_b[1:] + path_b[:-1]) / 2
    step_a = path_a[1:] - path_a[:-1]
    step_b = path_b[1:] - path_b[:-1]
    distance2 = ((mid_a[:, None, :] - mid_b[None, :, :]) ** 2).sum(-1)
    return MU0 / (4 * np.pi) * ((step_a @ step_b.T) / np.sqrt(distance2 + radius * radius)).sum()


def coupling(turns, width, space, inner, thickness, count=4):
    # geometric mean distance of a rectangular filament, about 0.2235 (w + t)
    radius = 0.2235 * (width / count + thickness)

    # the outer turn's left half belongs to winding A, alternating inwards
    halves = []
    for i in range(turns):
        flat = inner + width + 2 * i * (width + space)
        side_a = "left" if (turns - 1 - i) % 2 == 0 else "right"
        side_b = "right" if side_a == "left" else "left"
        halves.append(("A", filaments(flat, side_a, width, count)))
        halves.append(("B", filaments(flat, side_b, width, count)))

    size = len(halves)
    partial = np.zeros((size, size))
    for i in range(size):
        for j in range(i, size):
            value = np.mean([mutual(p, q, radius) for p in halves[i][1] for q in halves[j][1]])
            partial[i, j] = partial[j, i] = value

    winding_a = [i for i, half in enumerate(halves) if half[0] == "A"]
    winding_b = [i for i, half in enumerate(halves) if half[0] == "B"]
    self_a = partial[np.ix_(winding_a, winding_a)].sum()
    self_b = partial[np.ix_(winding_b, winding_b)].sum()
    between = partial[np.ix_(winding_a, winding_b)].sum()
    return self_a, self_b, between


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--turns", type=int, nargs="+", default=[2, 3])
    parser.add_argument("--width", type=float, default=8e-6)
    parser.add_argument("--space", type=float, default=2.1e-6)
    parser.add_argument("--inner", type=float, default=150e-6)
    parser.add_argument("--thickness", type=float, default=3e-6)
    args = parser.parse_args()

    for turns in args.turns:
        self_a, self_b, between = coupling(turns, args.width, args.space, args.inner, args.thickness)
        k = between / np.sqrt(self_a * self_b)
        total = self_a + self_b + 2 * between
        print(f"turns = {turns}: L_A {self_a * 1e9:.3f} nH, L_B {self_b * 1e9:.3f} nH, "
              f"M {between * 1e9:.3f} nH, k {k:.3f}, L_diff {total * 1e9:.3f} nH")


if __name__ == "__main__":
    main()
