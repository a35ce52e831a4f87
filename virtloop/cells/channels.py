from collections import defaultdict

from virtloop import tech
from virtloop.cells.rows import ISLAND, Block
from virtloop.primitives.common_centroid import PlacementError

# Metal2 pieces on one track keep three pitches between their via centres
TRACK_GAP = 3 * tech.PITCH
# a gate tap's Metal2 island needs this much room from another island at the same height
ISLAND_GAP = 2 * ISLAND + tech.RULES["Mn.b"]


def columns(terminals, avoid):
    """Picks a grid column for every terminal, unique within its channel.

    Fixed terminals keep theirs. The others take the free column nearest their net's mean
    position inside their own range, away from any other gate island at the same height, and
    off the trunk corridors wherever the range allows.
    """
    used = defaultdict(set)
    islands = []
    centre = defaultdict(list)
    for t in terminals:
        centre[t.net].append(t.fixed if t.fixed is not None else (t.x0 + t.x1) / 2)
    centre = {net: sum(xs) / len(xs) for net, xs in centre.items()}

    for t in terminals:
        if t.fixed is None:
            continue
        if t.fixed % tech.PITCH:
            raise PlacementError(f"{t.net}: fixed column {t.fixed} is off the grid")
        if t.fixed in used[t.channel]:
            raise PlacementError(f"{t.net}: column {t.fixed} taken twice in channel {t.channel}")
        used[t.channel].add(t.fixed)
        t.column = t.fixed
        if t.via == "via123":
            islands.append((t.column, t.y, t.channel))

    loose = [t for t in terminals if t.fixed is None]
    loose.sort(key=lambda t: (t.x1 - t.x0, t.x0))
    for t in loose:
        first = -(-t.x0 // tech.PITCH)
        last = t.x1 // tech.PITCH
        candidates = [k * tech.PITCH for k in range(first, last + 1)]
        candidates.sort(key=lambda x: (x in avoid, abs(x - centre[t.net])))
        for x in candidates:
            if x in used[t.channel]:
                continue
            if t.via == "via123" and any(abs(x - ix) < ISLAND_GAP and abs(t.y - iy) < 1000
                                         and channel == t.channel for ix, iy, channel in islands):
                continue
            t.column = x
            used[t.channel].add(x)
            if t.via == "via123":
                islands.append((x, t.y, t.channel))
            break
        else:
            raise PlacementError(f"{t.net}: no free column between {t.x0} and {t.x1} in channel {t.channel}")


def trunks(terminals, order, corridor, supplies=(), near=None):
    """Gives every net that reaches more than one channel a Metal3 trunk in the corridor.

    `order` lists the channels from top to bottom. Two trunks share a column only where
    their spans of channels do not meet, and a trunk keeps off every column that a tap uses
    in the channels it spans. A trunk stands as near its net's mean column as it can, or as
    near the x that `near` gives for its net.
    """
    near = near or {}
    reach = defaultdict(set)
    mean = defaultdict(list)
    used = defaultdict(set)
    for t in terminals:
        reach[t.net].add(order.index(t.channel))
        mean[t.net].append(t.column)
        used[t.column].add(order.index(t.channel))
    taken = defaultdict(list)
    result = {}
    for net in sorted(reach, key=lambda n: (-(max(reach[n]) - min(reach[n])), n)):
        span = (min(reach[net]), max(reach[net]))
        if span[0] == span[1]:
            continue
        centre = near.get(net, sum(mean[net]) / len(mean[net]))
        for x in sorted(corridor, key=lambda x: abs(x - centre)):
            if any(span[0] <= k <= span[1] for k in used[x]):
                continue
            if all(span[1] < a or span[0] > b for a, b in taken[x]):
                taken[x].append(span)
                result[net] = (x, span)
                break
        else:
            raise PlacementError(f"{net}: the corridors hold no free trunk column")
    return result


def tracks(terminals, trunk_of, order):
    """Left-edge track assignment in every channel. Returns {channel: {net: (track, x0, x1)}}."""
    spans = defaultdict(lambda: defaultdict(list))
    for t in terminals:
        spans[t.channel][t.net].append(t.column)
    for net, (x, (first, last)) in trunk_of.items():
        for k in range(first, last + 1):
            if net in spans[order[k]]:
                spans[order[k]][net].append(x)
    result = {}
    for channel, nets in spans.items():
        ends = []
        placed = {}
        for net, xs in sorted(nets.items(), key=lambda item: (min(item[1]), item[0])):
            x0, x1 = min(xs), max(xs)
            for k, end in enumerate(ends):
                if x0 - end >= TRACK_GAP:
                    ends[k] = x1
                    placed[net] = (k, x0, x1)
                    break
            else:
                placed[net] = (len(ends), x0, x1)
                ends.append(x1)
        result[channel] = placed
    return result


def draw(block, terminals, trunk_of, assignment, track_y, order, ports=()):
    """Draws taps, channel tracks and trunks once every channel has its height.

    `track_y(channel, k)` gives the y of track k. Ports are labelled on their track.
    """
    end = tech.END
    for t in terminals:
        k, _, _ = assignment[t.channel][t.net]
        y = track_y(t.channel, k)
        x = t.column
        if t.via in ("via23", "via123"):
            block.via(t.via, x, t.y)
        if t.track is not None:
            level, xs = t.track
            x0, x1 = min(xs + [x]) - end, max(xs + [x]) + end
            if x1 - x0 < 2 * ISLAND:
                grow = (2 * ISLAND - (x1 - x0) + 1) // 2
                x0, x1 = x0 - grow, x1 + grow
            block.box("Metal2", x0, level - 100, x1, level + 100)
        block.box("Metal3", x - 100, min(t.y, y) - end, x + 100, max(t.y, y) + end)
        block.via("via23", x, y)

    for channel, nets in assignment.items():
        for net, (k, x0, x1) in nets.items():
            y = track_y(channel, k)
            grow = max(0, 2 * ISLAND - (x1 - x0 + 2 * end) + 1) // 2
            block.box("Metal2", x0 - end - grow, y - 100, x1 + end + grow, y + 100)
            if net in ports:
                block.labels.append((net, "Metal2", x0 - end, y - 100, x0 + end + 300, y + 100))

    for net, (x, (first, last)) in trunk_of.items():
        ys = [track_y(order[k], assignment[order[k]][net][0])
              for k in range(first, last + 1) if net in assignment.get(order[k], {})]
        block.box("Metal3", x - 100, min(ys) - end, x + 100, max(ys) + end)
        for y in ys:
            block.via("via23", x, y)
    return block


def track_count(assignment, channel):
    nets = assignment.get(channel, {})
    return 1 + max((k for k, _, _ in nets.values()), default=-1)
