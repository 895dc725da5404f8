"""Rectangles with a layer (Magic layer names) and a net; all coordinates in nm."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def moved(self, dx=0, dy=0):
        return Shape(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def box(layer, cx, cy, w, h, net=None):
    """Rectangle of size w x h centred on (cx, cy)."""
    return Shape(layer, cx - w // 2, cy - h // 2, cx + w - w // 2, cy + h - h // 2, net)


def gap(a: Shape, b: Shape):
    """Per-axis gaps between two rectangles (negative or zero when they overlap on that axis)."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    return dx, dy


def too_close(a: Shape, b: Shape, space: int) -> bool:
    """Conservative (square) spacing test: both gaps below the rule."""
    dx, dy = gap(a, b)
    return dx < space and dy < space
