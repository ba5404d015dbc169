# ==============================================================================
# reduction.py  resistance network of an rc extraction reduced
# ==============================================================================

import itertools

import numpy as np

# a resistor under this share of both its nodes' own conductance is dropped
NEGLIGIBLE = 1e-3

# the largest share of a node's own conductance that a negative coupling
# left by the averaging may hold and still be dropped
NEGATIVE_SHARE = 0.1


class ReductionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Graph
# ------------------------------------------------------------------------------

def adjacency(conductances):
    """{node: {neighbour: siemens}} of {(a, b): siemens}."""
    graph = {}
    for (a, b), value in conductances.items():
        if a == b:
            continue
        graph.setdefault(a, {})
        graph.setdefault(b, {})
        graph[a][b] = graph[a].get(b, 0.0) + value
        graph[b][a] = graph[a][b]
    return graph


def pairs(graph):
    return {(a, b): value for a in sorted(graph) for b, value in sorted(graph[a].items()) if a < b}


def components(graph):
    """The connected pieces of the graph, each a sorted list of nodes."""
    seen, found = set(), []
    for start in sorted(graph):
        if start in seen:
            continue
        seen.add(start)
        stack, piece = [start], []
        while stack:
            node = stack.pop()
            piece.append(node)
            for other in graph[node]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        found.append(sorted(piece))
    return found


# ------------------------------------------------------------------------------
# Exact elimination
# ------------------------------------------------------------------------------

def eliminate(conductances, kept):
    """Kron elimination of every node outside kept, the node of fewest
    resistors first, which keeps the fill small. A node of two resistors is a
    series piece, and one of a single resistor a dead end."""
    graph = adjacency(conductances)
    while True:
        free = [(len(neighbours), node) for node, neighbours in graph.items() if node not in kept]
        if not free:
            return pairs(graph)
        _, node = min(free)
        neighbours = graph.pop(node)
        for other in neighbours:
            del graph[other][node]
        total = sum(neighbours.values())
        for a, b in itertools.combinations(sorted(neighbours), 2):
            graph[a][b] = graph[a].get(b, 0.0) + neighbours[a] * neighbours[b] / total
            graph[b][a] = graph[a][b]


# ------------------------------------------------------------------------------
# Groups of terminals
# ------------------------------------------------------------------------------

def laplacian(graph, nodes):
    """Nodal conductance matrix of nodes, every node outside them grounded."""
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for node in nodes:
        for other, value in graph[node].items():
            matrix[index[node], index[node]] += value
            if other in index:
                matrix[index[node], index[other]] -= value
    return matrix


def averaged(graph, port, labels):
    """Conductances among the groups of one piece and its port. Each group's
    terminals are taken to share its current evenly and its voltage is their
    mean, which keeps the power that the piece takes. labels maps each node
    to its group; a label of the port joins the node to it."""
    nodes = [node for node in sorted(labels) if labels[node] != port]
    groups = sorted(set(labels[node] for node in nodes))
    if not groups:
        return {}
    spread = np.zeros((len(nodes), len(groups)))
    for k, node in enumerate(nodes):
        spread[k, groups.index(labels[node])] = 1.0
    spread /= spread.sum(axis=0)
    transfer = np.linalg.inv(laplacian(graph, nodes))
    matrix = np.linalg.inv(spread.T @ transfer @ spread)
    found = {}
    for a, name in enumerate(groups):
        found[tuple(sorted((name, port)))] = float(matrix[a].sum())
        for b in range(a + 1, len(groups)):
            found[tuple(sorted((name, groups[b])))] = float(-matrix[a, b])
    return {pair: value for pair, value in found.items() if value != 0.0}


def negative_shares(conductances):
    """(share, a, b) of each negative conductance, the share taken of the
    smaller of its two nodes' own positive conductance, largest first."""
    own = {}
    for (a, b), value in conductances.items():
        if value > 0:
            own[a] = own.get(a, 0.0) + value
            own[b] = own.get(b, 0.0) + value
    found = []
    for (a, b), value in conductances.items():
        if value < 0:
            smaller = min(own.get(a, 0.0), own.get(b, 0.0))
            found.append((-value / smaller if smaller > 0 else float("inf"), a, b))
    return sorted(found, reverse=True)


def grouped(conductances, ports, classes):
    """The network with each class of terminals joined as one node per piece.
    classes maps a terminal to its class label; other nodes stay as they are.
    A piece that holds no port or more than one is kept. Returns the
    conductances, each terminal's new node and the largest negative share
    that was dropped."""
    graph = adjacency(conductances)
    result, renamed, dropped_share = {}, {}, 0.0
    for piece in components(graph):
        held = [node for node in piece if node in ports]
        if len(held) != 1:
            result.update(pairs({node: graph[node] for node in piece}))
            continue
        port = held[0]
        labels = {}
        for node in piece:
            if node == port:
                continue
            labels[node] = f"{port}__{classes[node]}" if node in classes else node
        clashes = sorted(set(labels[node] for node in labels if node in classes) & (set(graph) | set(ports)))
        if clashes:
            raise ReductionError(f"group name {clashes[0]} is already a node")

        # Averaging can leave small negative couplings between neighbours.
        # Those are dropped; a larger one joins its two groups, or a group to
        # the port, and the piece is averaged again.
        while True:
            found = averaged(graph, port, labels)
            negatives = negative_shares(found)
            if not negatives or negatives[0][0] <= NEGATIVE_SHARE:
                break
            _, a, b = negatives[0]
            keep, joined = (port, b) if a == port else (port, a) if b == port else (a, b)
            labels = {node: keep if label == joined else label for node, label in labels.items()}
        dropped_share = max([dropped_share] + [share for share, _, _ in negatives])
        result.update({pair: value for pair, value in found.items() if value > 0})
        renamed.update({node: label for node, label in labels.items() if label != node})
    return result, renamed, dropped_share


# ------------------------------------------------------------------------------
# Negligible resistors
# ------------------------------------------------------------------------------

def negligible(conductances, share=NEGLIGIBLE):
    """The conductances without those under share of both their nodes' own.
    Each node keeps its strongest resistor."""
    own, strongest = {}, {}
    for (a, b), value in conductances.items():
        for node in (a, b):
            own[node] = own.get(node, 0.0) + value
            strongest[node] = max(strongest.get(node, 0.0), value)
    kept = {}
    for (a, b), value in conductances.items():
        small = value < share * own[a] and value < share * own[b]
        if not small or value >= strongest[a] or value >= strongest[b]:
            kept[(a, b)] = value
    return kept
