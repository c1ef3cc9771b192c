// Net groups

/// The group of `net`: the lowest net joined to it so far. Paths are shortened on the way.
pub fn root(parent: &mut [usize], net: usize) -> usize {
    let mut top = net;
    while parent[top] != top {
        top = parent[top];
    }
    let mut walk = net;
    while parent[walk] != top {
        let next = parent[walk];
        parent[walk] = top;
        walk = next;
    }
    top
}

/// Joins the groups of `a` and `b` under the lower of their roots.
pub fn join(parent: &mut [usize], a: usize, b: usize) {
    let (a, b) = (root(parent, a), root(parent, b));
    if a != b {
        parent[a.max(b)] = a.min(b);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_take_their_lowest_net_in_either_order() {
        for pairs in [[(3, 1), (1, 2)], [(2, 1), (1, 3)]] {
            let mut parent: Vec<usize> = (0..5).collect();
            for (a, b) in pairs {
                join(&mut parent, a, b);
            }
            let roots: Vec<usize> = (0..5).map(|net| root(&mut parent, net)).collect();
            assert_eq!(roots, [0, 1, 1, 1, 4]);
        }
    }
}
