use super::*;

const FF: f64 = 1e-15;
const FS: f64 = 1e-15;

fn net(name: &str, count: usize, resistors: &[(usize, usize, f64)], capacitors: &[(usize, f64)], sinks: &[usize]) -> RcNetwork {
    RcNetwork {
        name: name.into(),
        nodes: (0..count).map(|node| format!("{name}:{node}")).collect(),
        resistors: resistors.to_vec(),
        capacitors: capacitors.to_vec(),
        sinks: sinks.to_vec(),
    }
}

fn close(actual: f64, expected: f64, relative: f64) -> bool {
    (actual - expected).abs() <= relative * expected.abs()
}

// pi sections of R/N with C/2N at each end
fn uniform_line(sections: usize, ohm: f64, farad: f64) -> RcNetwork {
    let resistors: Vec<_> = (0..sections).map(|i| (i, i + 1, ohm / sections as f64)).collect();
    let mut capacitors = Vec::new();
    for i in 0..sections {
        capacitors.push((i, farad / (2 * sections) as f64));
        capacitors.push((i + 1, farad / (2 * sections) as f64));
    }
    net("line", sections + 1, &resistors, &capacitors, &[sections])
}

// driver pin, via, legs of 20 pi sections, via, receiver pin with its load
fn ladder(legs: &[(f64, f64)], via: f64, load: f64) -> RcNetwork {
    let mut resistors = vec![(0, 1, via)];
    let mut capacitors = Vec::new();
    let mut node = 1;
    for &(ohm, farad) in legs {
        for _ in 0..20 {
            resistors.push((node, node + 1, ohm / 20.0));
            capacitors.push((node, farad / 40.0));
            capacitors.push((node + 1, farad / 40.0));
            node += 1;
        }
    }
    resistors.push((node, node + 1, via));
    capacitors.push((node + 1, load));
    net("ladder", node + 2, &resistors, &capacitors, &[node + 1])
}

// 0 -12- 1 -30- 2 -45- 3, 1 -8- 4, 2 -17- 5 -60- 6 -5- 7, 0 -25- 8 -90- 9
fn branching_tree() -> RcNetwork {
    net(
        "branching",
        10,
        &[(0, 1, 12.0), (1, 2, 30.0), (2, 3, 45.0), (1, 4, 8.0), (2, 5, 17.0), (5, 6, 60.0), (6, 7, 5.0), (0, 8, 25.0), (8, 9, 90.0)],
        &[(1, 3.0 * FF), (2, 7.0 * FF), (3, 2.0 * FF), (4, 11.0 * FF), (5, 4.0 * FF), (6, 9.0 * FF), (7, 1.5 * FF), (8, 6.0 * FF), (9, 13.0 * FF)],
        &[3, 4, 7, 9],
    )
}

#[test]
fn uniform_line_gives_obrien_savarino_pi() {
    let (ohm, farad) = (1000.0, 200.0 * FF);
    let line = uniform_line(200, ohm, farad);
    for moments in [tree::moments(&line).unwrap(), mna::moments(&line).unwrap()] {
        let pi = pi::fit("line", moments.admittance).unwrap();
        assert!(close(pi.c_near, farad / 6.0, 0.01), "c_near {}", pi.c_near);
        assert!(close(pi.r, 12.0 * ohm / 25.0, 0.01), "r {}", pi.r);
        assert!(close(pi.c_far, 5.0 * farad / 6.0, 0.01), "c_far {}", pi.c_far);
    }
}

#[test]
fn three_section_ladder_by_hand() {
    // 0 -10- 1 (2 fF) -20- 2 (3 fF) -30- 3 (5 fF)
    let ladder = net("three", 4, &[(0, 1, 10.0), (1, 2, 20.0), (2, 3, 30.0)], &[(1, 2.0 * FF), (2, 3.0 * FF), (3, 5.0 * FF)], &[3]);

    // Elmore: 10 * 10 = 100 fs, 100 + 20 * 8 = 260 fs, 260 + 30 * 5 = 410 fs
    // C m1 downstream (fF fs): node 3 -2050, node 2 -780 - 2050 = -2830, node 1 -200 - 2830 = -3030
    // m2 (fs^2): 10 * 3030 = 30300, 30300 + 20 * 2830 = 86900, 86900 + 30 * 2050 = 148400
    let elmore = [0.0, 100.0 * FS, 260.0 * FS, 410.0 * FS];
    let m2 = [0.0, 30300.0 * FS * FS, 86900.0 * FS * FS, 148400.0 * FS * FS];

    for moments in [tree::moments(&ladder).unwrap(), mna::moments(&ladder).unwrap()] {
        let delays = moments.elmore();
        for node in 1..4 {
            assert!(close(delays[node], elmore[node], 1e-12), "node {node} Elmore {}", delays[node]);
            assert!(close(moments.transfer[node][2], m2[node], 1e-12), "node {node} m2 {}", moments.transfer[node][2]);
        }
        assert_eq!(delays[0], 0.0);
        // y1 = 10 fF, y2 = sum C m1 = -3030 fF fs
        assert!(close(moments.admittance[0], 10.0 * FF, 1e-12));
        assert!(close(moments.admittance[1], -3030.0 * FF * FS, 1e-12));
    }
}

#[test]
fn solves_match_traversal_on_branching_tree() {
    let tree = branching_tree();
    let traversed = tree::moments(&tree).unwrap();
    let solved = mna::moments(&tree).unwrap();

    for node in 0..10 {
        assert_eq!(solved.transfer[node][0], 1.0);
        for order in 1..4 {
            let (a, b) = (solved.transfer[node][order], traversed.transfer[node][order]);
            assert!((a - b).abs() <= 1e-9 * b.abs(), "node {node} m{order}: {a} against {b}");
        }
    }
    for order in 0..3 {
        let (a, b) = (solved.admittance[order], traversed.admittance[order]);
        assert!(close(a, b, 1e-9), "y{}: {a} against {b}", order + 1);
    }
    assert!(traversed.admittance[1] < 0.0 && traversed.admittance[2] > 0.0);

    // the branches differ, so do the sinks
    let sinks: Vec<f64> = [3, 4, 7, 9].iter().map(|&node| traversed.transfer[node][1]).collect();
    for (i, a) in sinks.iter().enumerate() {
        for b in &sinks[i + 1..] {
            assert!(a != b);
        }
    }
}

#[test]
fn solved_m0_is_checked_against_unity() {
    let tree = branching_tree();
    let stamp = mna::stamp(&tree).unwrap();
    let mut m0 = nalgebra::DMatrix::from_element(9, 1, 1.0 + mna::UNITY / 2.0);
    assert!(mna::check_unity(&tree, &stamp, &m0).is_ok());

    let place = stamp.position[6].unwrap();
    m0[place] = 1.0 + 2.0 * mna::UNITY;
    let error = mna::check_unity(&tree, &stamp, &m0).unwrap_err();
    assert!(matches!(&error, ReduceError::Accuracy { net, node, .. } if net == "branching" && node == "branching:6"));
}

#[test]
fn mesh_reduces_by_solves_and_traversal_refuses_it() {
    // two 200 ohm resistors in parallel from the driving point act as one of 100 ohm
    let parallel = net("parallel", 3, &[(0, 1, 200.0), (0, 1, 200.0), (1, 2, 50.0)], &[(1, 4.0 * FF), (2, 6.0 * FF)], &[2]);
    let moments = mna::moments(&parallel).unwrap();
    assert!(close(moments.elmore()[1], 100.0 * 10.0 * FF, 1e-12));
    assert!(close(moments.elmore()[2], 100.0 * 10.0 * FF + 50.0 * 6.0 * FF, 1e-12));
    assert!(matches!(tree::moments(&parallel), Err(ReduceError::Mesh { net, .. }) if net == "parallel"));

    // a square of four resistors
    let square = net("square", 4, &[(0, 1, 10.0), (1, 3, 40.0), (0, 2, 25.0), (2, 3, 15.0)], &[(1, 5.0 * FF), (2, 8.0 * FF), (3, 3.0 * FF)], &[3]);
    let error = tree::moments(&square).unwrap_err();
    assert_eq!(error, ReduceError::Mesh { net: "square".into(), from: "square:2".into(), to: "square:3".into() });
    assert!(error.to_string().contains("square:2 to square:3"));

    let reduced = reduce(&square).unwrap();
    let dense = bench::dense(&square).unwrap();
    for node in 1..4 {
        for order in 1..4 {
            assert!(close(reduced.moments.transfer[node][order], dense.transfer[node][order], 1e-9));
        }
    }
    assert!(reduced.pi.c_near > 0.0 && reduced.pi.c_far > 0.0 && reduced.pi.r > 0.0);
}

#[test]
fn two_pole_reproduces_moments_at_sinks() {
    let nets = [
        uniform_line(200, 1000.0, 200.0 * FF),
        ladder(&[(92.4, 17.8 * FF)], 4.5, 12.0 * FF),
        ladder(&[(150.0, 40.0 * FF), (40.0, 20.0 * FF)], 6.0, 50.0 * FF),
        branching_tree(),
    ];
    for network in &nets {
        let reduced = reduce(network).unwrap();
        for sink in &reduced.sinks {
            let fit = sink.two_pole.as_ref().unwrap();
            assert!(fit.poles[0] < 0.0 && fit.poles[1] < fit.poles[0]);
            for order in 0..4 {
                let expected = reduced.moments.transfer[sink.node][order];
                let actual = fit.moment(order as i32);
                assert!(close(actual, expected, 1e-9), "{} m{order}: {actual} against {expected}", sink.name);
            }
        }
    }
}

#[test]
fn two_pole_of_two_sections_is_exact() {
    // 0 -R1- 1 (C1) -R2- 2 (C2) has denominator 1 + (R1 C1 + R1 C2 + R2 C2) s + R1 R2 C1 C2 s^2
    let (r1, c1, r2, c2) = (40.0, 7.0 * FF, 90.0, 3.0 * FF);
    let two = net("two", 3, &[(0, 1, r1), (1, 2, r2)], &[(1, c1), (2, c2)], &[2]);
    let fit = reduce(&two).unwrap().sinks[0].two_pole.clone().unwrap();
    let (b1, b2) = (r1 * c1 + r1 * c2 + r2 * c2, r1 * r2 * c1 * c2);
    assert!(close(fit.poles[0] + fit.poles[1], -b1 / b2, 1e-9));
    assert!(close(fit.poles[0] * fit.poles[1], 1.0 / b2, 1e-9));
}

#[test]
fn poles_not_both_real_and_negative_are_refused() {
    // a middle sink with a heavy far load gives b2 < 0, so one pole is positive
    let chain = net("middle", 4, &[(0, 1, 82.0), (1, 2, 447.0), (2, 3, 15.0)], &[(1, 73.0 * FF), (2, 931.0 * FF), (3, 607.0 * FF)], &[2]);
    let reduced = reduce(&chain).unwrap();
    let moments = reduced.moments.transfer[2];
    let error = reduced.sinks[0].two_pole.clone().unwrap_err();
    assert_eq!(error, ReduceError::Poles { net: "middle".into(), sink: "middle:2".into(), moments });
    let message = error.to_string();
    assert!(message.contains("net middle sink middle:2") && message.contains(&format!("m2 = {:e}", moments[2])));

    // m = 1, -t, 0, t^3 gives 1 + t s + t^2 s^2, whose poles are complex
    let t = 1e-12;
    let complex = two_pole::fit("complex", "far", [1.0, -t, 0.0, t * t * t]);
    assert!(matches!(complex, Err(ReduceError::Poles { net, .. }) if net == "complex"));

    // one RC section is a single pole, so the second is undetermined
    let single = net("single", 2, &[(0, 1, 100.0)], &[(1, 10.0 * FF)], &[1]);
    assert!(matches!(&reduce(&single).unwrap().sinks[0].two_pole, Err(ReduceError::Poles { net, .. }) if net == "single"));
}

#[test]
fn pi_limits() {
    // c_far = y2^2 / y3 = 1 pF here
    let y1 = 1e-12;
    let y2 = -1e-21;
    let y3 = y2 * y2 / y1;
    let exact = pi::fit("edge", [y1, y2, y3 * (1.0 - 1e-13)]);
    assert!(matches!(exact, Ok(Pi { c_near, .. }) if c_near == 0.0));
    let past = pi::fit("edge", [y1, y2, y3 * (1.0 - 1e-11)]);
    assert!(matches!(past, Err(ReduceError::Admittance { net, .. }) if net == "edge"));
    let above = pi::fit("edge", [y1, y2, y3 * (1.0 + 1e-11)]).unwrap();
    assert!(above.c_near > 0.0);

    assert!(pi::fit("edge", [y1, 0.0, y3]).is_err());
    assert!(pi::fit("edge", [y1, y2, 0.0]).is_err());
    assert!(pi::fit("edge", [0.0, y2, y3]).is_err());
}

#[test]
fn floating_node_names_net_and_node() {
    let mut lone = branching_tree();
    lone.nodes.push("island".into());
    lone.capacitors.push((10, 1.0 * FF));
    let error = reduce(&lone).unwrap_err();
    assert_eq!(error, ReduceError::Floating { net: "branching".into(), node: "island".into() });
    assert!(error.to_string().contains("net branching: node island"));

    // two nodes joined to each other only, on a mesh
    let mut pair = net("pair", 6, &[(0, 1, 10.0), (1, 2, 10.0), (0, 2, 10.0), (3, 4, 5.0), (4, 5, 5.0)], &[(2, FF), (4, FF)], &[2]);
    assert_eq!(mna::moments(&pair).unwrap_err(), ReduceError::Floating { net: "pair".into(), node: "pair:3".into() });
    pair.resistors.push((2, 5, 10.0));
    assert!(mna::moments(&pair).is_ok());
}

#[test]
fn bad_elements_name_net_and_element() {
    let base = net("bad", 3, &[(0, 1, 10.0), (1, 2, 20.0)], &[(1, FF), (2, FF)], &[2]);
    for ohm in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        let mut broken = base.clone();
        broken.resistors[1].2 = ohm;
        let error = reduce(&broken).unwrap_err();
        assert!(matches!(&error, ReduceError::Resistor { net, from, to, .. } if net == "bad" && from == "bad:1" && to == "bad:2"), "{error}");
    }
    for farad in [0.0, -FF, f64::NAN, f64::NEG_INFINITY] {
        let mut broken = base.clone();
        broken.capacitors[0].1 = farad;
        let error = reduce(&broken).unwrap_err();
        assert!(matches!(&error, ReduceError::Capacitor { net, node, .. } if net == "bad" && node == "bad:1"), "{error}");
    }
    // smallest values that pass the element check, and a resistor whose conductance overflows
    let mut tiny = base.clone();
    tiny.resistors[1].2 = f64::MIN_POSITIVE;
    tiny.capacitors[0].1 = f64::MIN_POSITIVE;
    assert!(tiny.check().is_ok());
    tiny.resistors[1].2 = 1e-310;
    assert!(matches!(tiny.check(), Err(ReduceError::Resistor { .. })));

    // finite elements whose moments overflow
    let huge = net("huge", 2, &[(0, 1, 1e300)], &[(1, 1e300)], &[1]);
    assert_eq!(reduce(&huge).unwrap_err(), ReduceError::Overflow { net: "huge".into(), node: "huge:1".into() });

    let garbled: Vec<Box<dyn Fn(&mut RcNetwork)>> = vec![
        Box::new(|n| n.resistors.push((1, 3, 5.0))),
        Box::new(|n| n.resistors.push((2, 2, 5.0))),
        Box::new(|n| n.capacitors.push((3, FF))),
        Box::new(|n| n.sinks.clear()),
        Box::new(|n| n.sinks.push(0)),
        Box::new(|n| n.sinks.push(3)),
        Box::new(|n| n.nodes[2] = "bad:1".into()),
        Box::new(|n| n.nodes.clear()),
    ];
    for change in garbled {
        let mut broken = base.clone();
        change(&mut broken);
        assert!(matches!(broken.check(), Err(ReduceError::Input { net, .. }) if net == "bad"));
    }
}

fn sink_chain(name: &str, ohm: f64, farad: f64) -> Reduction {
    reduce(&net(name, 3, &[(0, 1, ohm), (1, 2, ohm)], &[(1, farad), (2, farad)], &[1, 2])).unwrap()
}

#[test]
fn pickers_take_the_largest_in_either_order() {
    // Elmore at node 2 is 3 R C, so 3 * 100 * 2 fF = 600 fs against 3 * 50 * 3 fF = 450 fs
    let slow = sink_chain("slow", 100.0, 2.0 * FF);
    let fast = sink_chain("fast", 50.0, 3.0 * FF);
    let mut nets = vec![slow, fast];
    for _ in 0..2 {
        let worst = pick::worst_sink_elmore(&nets).unwrap();
        assert_eq!((worst.reduction.net.as_str(), worst.sink), ("slow", "slow:2"));
        assert!(close(worst.value, 600.0 * FS, 1e-12));
        for order in 1..4 {
            let largest = pick::largest_sink_moment(&nets, order).unwrap();
            assert_eq!((largest.reduction.net.as_str(), largest.sink), ("slow", "slow:2"), "m{order}");
        }
        nets.reverse();
    }

    // three nets, the largest in the middle
    let mut nets = vec![sink_chain("low", 40.0, FF), sink_chain("high", 60.0, FF), sink_chain("mid", 50.0, FF)];
    for _ in 0..2 {
        assert_eq!(pick::worst_sink_elmore(&nets).unwrap().reduction.net, "high");
        assert_eq!(pick::largest_sink_moment(&nets, 3).unwrap().reduction.net, "high");
        nets.reverse();
    }

    let mut garbled = sink_chain("garbled", 10.0, FF);
    garbled.elmore[2] = f64::NAN;
    garbled.moments.transfer[1][2] = f64::INFINITY;
    let error = pick::worst_sink_elmore(std::slice::from_ref(&garbled)).unwrap_err();
    assert!(error.to_string().contains("net garbled sink garbled:2"));
    assert!(pick::largest_sink_moment(std::slice::from_ref(&garbled), 2).is_err());

    assert!(pick::largest_sink_moment(&nets, 0).is_err());
    assert!(pick::largest_sink_moment(&nets, 4).is_err());
    assert!(pick::worst_sink_elmore(&[]).is_err());
    assert!(pick::largest_sink_moment(&[], 1).is_err());
}

#[test]
fn differences_between_moment_sets() {
    let tree = branching_tree();
    let first = tree::moments(&tree).unwrap();
    let mut second = first.clone();
    assert_eq!(moments::largest_difference(&first, &second), 0.0);

    second.transfer[7][3] *= 1.0 + 1e-6;
    let scale = first.transfer.iter().map(|m| m[3].abs()).fold(0.0, f64::max);
    let expected = first.transfer[7][3].abs() * 1e-6 / scale;
    assert!(close(moments::largest_difference(&first, &second), expected, 1e-6));

    second.transfer[2][1] = f64::NAN;
    assert_eq!(moments::largest_difference(&first, &second), f64::INFINITY);
    second.transfer.pop();
    assert_eq!(moments::largest_difference(&first, &second), f64::INFINITY);
}

#[test]
fn benchmark_runs_at_a_tiny_size() {
    let rows = bench::run(300, 60, 1).unwrap();
    let names: Vec<_> = rows.iter().map(|row| (row.shape, row.nodes, row.method)).collect();
    assert_eq!(
        names,
        vec![
            ("tree", 300, "path traversal"),
            ("tree", 300, "sparse Cholesky"),
            ("mesh", 300, "sparse Cholesky"),
            ("tree", 60, "path traversal"),
            ("tree", 60, "sparse Cholesky"),
            ("tree", 60, "dense LU"),
            ("mesh", 60, "sparse Cholesky"),
            ("mesh", 60, "dense LU"),
        ]
    );
    assert!(rows.iter().all(|row| row.median_ms.is_finite() && row.median_ms >= 0.0));
    assert!(bench::tree_net(300, bench::SEED).resistors.len() == 299);
    assert!(bench::mesh_net(300, bench::SEED).resistors.len() > 299);
}
