"""Channel routing: horizontal tracks on Metal2, vertical drops on Metal3.

A channel runs along one side of a row. Each net that joins two or more pins along that
side gets a horizontal span, and the left-edge algorithm packs the spans onto as few tracks
as possible. The drops from the pins to the tracks are all on Metal3 and every pin column
holds one net, so the drops never meet and the channel needs no vertical constraints yet.
"""


class RoutingError(ValueError):
    pass


def left_edge(spans):
    """Pack spans {net: (left, right)} onto tracks; return {net: track}, track 0 nearest the row.

    Two spans share a track only where one ends strictly before the other begins.
    """
    tracks = []
    assignment = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if right < left:
            raise RoutingError(f"net {net}: span ({left}, {right}) ends before it begins")
        for index, last_right in enumerate(tracks):
            if last_right < left:
                tracks[index] = right
                assignment[net] = index
                break
        else:
            tracks.append(right)
            assignment[net] = len(tracks) - 1
    return assignment


def channel_spans(pins):
    """Spans of the nets with two or more pins; pins is a list of (net, column)."""
    columns = {}
    for net, column in pins:
        columns.setdefault(net, []).append(column)
    seen = [column for _, column in pins]
    if len(seen) != len(set(seen)):
        raise RoutingError("two pins share a column on one side of the row")
    return {net: (min(places), max(places)) for net, places in columns.items() if len(places) > 1}
