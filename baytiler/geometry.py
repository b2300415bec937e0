from dataclasses import dataclass


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    @staticmethod
    def centred(x, y, width, height):
        return Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def grown(self, by):
        return Box(self.left - by, self.bottom - by, self.right + by, self.top + by)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def snap(value, grid):
    return (value // grid) * grid


def cut_positions(start, stop, size, space, grid):
    """Lower edges of as many cuts as fit in [start, stop], centred in it on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + snap((stop - start - used) // 2, grid)
    return [first + k * (size + space) for k in range(count)]
