"""Pin access score: for each pin, the met1 tracks on which it can be reached from
outside the cell, i.e. tracks where the pin owns met1 and the track is free of other
nets' met1 all the way to the left or to the right cell edge."""
from .. import template as T
from .route import MIN_TRACKS, Routed


def score(rt: Routed, slots: int) -> dict[str, int]:
    owner = {(v[1], v[2]): net for net, nodes in rt.nodes.items() for v in nodes if v[0] == "m1"}
    for net, edges in rt.edges.items():
        for e in edges:
            for v in e:
                if v[0] == "m1":
                    owner[v[1], v[2]] = net
    out = {}
    for net in rt.pins:
        tracks = set()
        for (j, r), o in owner.items():
            if o != net:
                continue
            left = all(owner.get((k, r), net) == net for k in range(0, j))
            right = all(owner.get((k, r), net) == net for k in range(j + 1, slots))
            if left or right:
                tracks.add(r)
        out[net] = len(tracks)
    return out
