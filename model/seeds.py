# ------------------------------------------------------------------------------
# seeds.py   named random streams
# ------------------------------------------------------------------------------
import hashlib

import numpy as np


def seed_of(name):
    """A 64-bit integer drawn from a name through SHA-256."""
    if not isinstance(name, str) or not name:
        raise ValueError("a seed name must be a non-empty string")
    return int.from_bytes(hashlib.sha256(name.encode("utf-8")).digest()[:8], "little")


def named_rng(name):
    return np.random.default_rng(seed_of(name))


class NormalStream:
    """Standard normal draws addressed by index, the same in any order of access.

    Draw k of stream 'name' comes from block k // BLOCK, and each block has its
    own generator seeded by the name and the block number.
    """

    BLOCK = 4096

    def __init__(self, name):
        self.seed = seed_of(name)
        self.blocks = {}

    def block(self, number):
        if number not in self.blocks:
            sequence = np.random.SeedSequence([self.seed, number])
            self.blocks[number] = np.random.default_rng(sequence).standard_normal(self.BLOCK)
        return self.blocks[number]

    def take(self, index):
        index = np.asarray(index, dtype=np.int64)
        if index.size and index.min() < 0:
            raise ValueError("draw index must not be negative")
        if index.size and index.min() // self.BLOCK == index.max() // self.BLOCK:
            return self.block(int(index.min()) // self.BLOCK)[index % self.BLOCK]
        out = np.empty(index.shape)
        flat = index.ravel()
        blocks = flat // self.BLOCK
        result = out.ravel()
        for number in np.unique(blocks):
            mask = blocks == number
            result[mask] = self.block(int(number))[flat[mask] % self.BLOCK]
        return result.reshape(index.shape)

    def forget_before(self, index):
        """Drops blocks wholly below index, which a caller will not ask for again."""
        for number in [n for n in self.blocks if (n + 1) * self.BLOCK <= index]:
            del self.blocks[number]
