use super::*;
use crate::config::Shapes;
use crate::kit::record::hash_bytes;
use crate::reduce::bench;
use crate::spef::example::RECEIVER_CELL;
use crate::wire::ladder::{LadderFile, Leg};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn fixture(name: &str) -> Ladder {
    let path = root().join("tests/fixtures/wires").join(format!("{name}.json"));
    serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("igrc-nets-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn liberty() -> PathBuf {
    root().join("lib").join(CORNER)
}

fn pin() -> f64 {
    sta::pin_capacitance(&liberty().join(format!("{RECEIVER_CELL}.lib")), RECEIVER_CELL, "A").unwrap().rise
}

fn driver(cell: &str, pin: &str) -> Driver {
    Driver { cell: format!("sky130_fd_sc_hd__{cell}"), pin: pin.into() }
}

fn written(entry: &Entry) -> (&ReducedNet, &NetFiles, f64) {
    match &entry.model {
        Model::Written { reduced, files, read_back } => (reduced, files, *read_back),
        Model::Refused { message, .. } => panic!("{message}"),
    }
}

#[test]
fn lists_end_with_and() {
    let words = |items: &[&str]| items.iter().map(|item| item.to_string()).collect::<Vec<_>>();
    assert_eq!(listing(&words(&[])), "");
    assert_eq!(listing(&words(&["a"])), "a");
    assert_eq!(listing(&words(&["a", "b", "c"])), "a, b and c");
}

#[test]
fn net_names_join_the_ladder_and_the_load() {
    assert_eq!(net_name("dfrtp_4_Q_met1_s300", 25.0), "dfrtp_4_Q_met1_s300_c25");
    assert_eq!(net_name("dfrtp_4_Q_met1_s300", 0.0), "dfrtp_4_Q_met1_s300_c0");
    assert_eq!(net_name("clkbuf_8_X_met2_L600_200", 5.0), "clkbuf_8_X_met2_L600_200_c5");
}

#[test]
fn the_pin_is_in_the_reduced_form_and_the_load_in_both() {
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let expanded = ladder::expand(&ladder).unwrap();
    let far = expanded.nodes.len() - 1;
    let far_ladder = expanded.capacitors.iter().find(|capacitor| capacitor.node == far).unwrap().farad;
    let pin = 3.4e-15;
    let at = |capacitors: &[(usize, f64)], node: usize| capacitors.iter().filter(|(index, _)| *index == node).map(|(_, farad)| farad).sum::<f64>();

    let loaded = net("training", &ladder, 10.0, pin, "A").unwrap();
    assert_eq!(loaded.name, "dfrtp_4_Q_met1_s400_c10");
    assert_eq!(loaded.network.sinks, [far]);
    assert!((at(&loaded.network.capacitors, far) - (far_ladder + 10e-15 + pin)).abs() < 1e-27);
    assert!((at(&loaded.detailed.capacitors, far) - (far_ladder + 10e-15)).abs() < 1e-27);
    assert_eq!(loaded.detailed.capacitors.len(), expanded.capacitors.len());
    assert!((loaded.detailed.capacitance() - (ladder.magic_farad + 10e-15)).abs() < 1e-24);
    assert_eq!(loaded.detailed.nodes.first(), Some(&Node::Driver));
    assert_eq!(loaded.detailed.nodes.last(), Some(&Node::Receiver));
    assert_eq!(loaded.detailed.nodes[1], Node::Internal(1));
    assert_eq!((loaded.detailed.driver.to_string(), loaded.detailed.receiver.to_string()), ("driver:Q".into(), "receiver:A".into()));
    loaded.detailed.check().unwrap();

    let bare = net("training", &ladder, 0.0, pin, "A").unwrap();
    assert!((at(&bare.detailed.capacitors, far) - far_ladder).abs() < 1e-30);
    assert!((at(&bare.network.capacitors, far) - (far_ladder + pin)).abs() < 1e-27);

    assert!(net("training", &ladder, -1.0, pin, "A").unwrap_err().to_string().contains("load -1 fF"));
    assert!(net("training", &ladder, 5.0, 0.0, "A").unwrap_err().to_string().contains("receiver pin capacitance"));
}

fn wire_config(build: &Path, drivers: Vec<Driver>, shapes: Vec<Shapes>, loads_ff: Vec<f64>) -> Config {
    let mut config = Config { build: build.display().to_string(), jobs: 2, ..Config::default() };
    config.wires.drivers = drivers;
    config.wires.training.shapes = shapes;
    config.wires.training.loads_ff = loads_ff;
    config
}

// a ladder of run test with a netlist beside it, and the training record of every ladder in the folder
fn place(build: &Path, ladder: &Ladder) -> PathBuf {
    let (path, spice) = wire::ladder_paths(build, &ladder.name);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    let netlist = format!("* netlist of {}\n", ladder.name);
    std::fs::write(&spice, &netlist).unwrap();
    let file = LadderFile { ladder: ladder.clone(), run: "test".into(), netlist_sha256: hash_bytes(netlist.as_bytes()) };
    std::fs::write(&path, serde_json::to_string_pretty(&file).unwrap()).unwrap();
    write_record(build, "training");
    path
}

fn write_record(build: &Path, set: &str) {
    let folder = record::wires_folder(build);
    let mut ladders = std::collections::BTreeMap::new();
    for entry in std::fs::read_dir(&folder).unwrap() {
        let name = entry.unwrap().file_name().to_string_lossy().to_string();
        if let Some(ladder) = name.strip_suffix(".json").filter(|ladder| !ladder.ends_with(".set")) {
            ladders.insert(ladder.to_string(), crate::kit::record::hash_file(&folder.join(&name)).unwrap());
        }
    }
    record::write(&record::path(&folder, set), &record::WireRecord { run: "test".into(), set: set.into(), ladders }).unwrap();
}

#[test]
fn a_missing_or_garbled_ladder_fails_with_its_file() {
    let build = scratch("ladders");
    let shapes = vec![Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0]] }];
    let config = wire_config(&build, vec![driver("dfrtp_4", "Q")], shapes, vec![0.0]);
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let path = place(&build, &ladder);
    std::fs::remove_file(&path).unwrap();

    let error = format!("{:#}", ladders(&config, &["training"]).unwrap_err());
    assert!(error.contains("1 of 1 ladders are missing or garbled") && error.contains(&format!("{}: no ladder", path.display())), "{error}");

    place(&build, &ladder);
    assert_eq!(ladders(&config, &["training"]).unwrap(), [("training", ladder.clone())]);

    std::fs::write(&path, "{\"name\": \"dfrtp_4_Q_met1_s400\", \"legs\": [").unwrap();
    let error = format!("{:#}", ladders(&config, &["training"]).unwrap_err());
    assert!(error.contains(&format!("{}: not a ladder", path.display())), "{error}");

    let mut other = fixture("dfrtp_4_Q_met2_L600_200");
    other.name = ladder.name.clone();
    std::fs::write(&path, serde_json::to_string(&other).unwrap()).unwrap();
    let error = format!("{:#}", ladders(&config, &["training"]).unwrap_err());
    assert!(error.contains("on met2, legs [600.0, 200.0] um) where dfrtp_4_Q_met1_s400"), "{error}");

    // Magic's totals 2e-9 away from the expansion, just past the 1e-9 of igrc wires
    for (scale, passes) in [(1.0 + 0.5e-9, true), (1.0 + 2e-9, false)] {
        let mut edited = ladder.clone();
        edited.magic_ohm *= scale;
        place(&build, &edited);
        let outcome = ladders(&config, &["training"]);
        assert_eq!(outcome.is_ok(), passes, "{outcome:?}");
        if !passes {
            assert!(format!("{:#}", outcome.unwrap_err()).contains("where its Magic totals are"));
        }
    }

    let mut broken = ladder.clone();
    broken.sections = 0;
    place(&build, &broken);
    let error = format!("{:#}", ladders(&config, &["training"]).unwrap_err());
    assert!(error.contains("0 sections per leg"), "{error}");
    let _ = std::fs::remove_dir_all(&build);
}

fn refusal(config: &Config) -> String {
    format!("{:#}", ladders(config, &["training"]).unwrap_err())
}

#[test]
fn a_set_without_its_record_or_with_a_ladder_of_another_run_is_refused() {
    let build = scratch("records");
    let shapes = vec![Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0], vec![1200.0]] }];
    let config = wire_config(&build, vec![driver("dfrtp_4", "Q")], shapes, vec![0.0]);
    place(&build, &fixture("dfrtp_4_Q_met1_s400"));
    let far = place(&build, &fixture("dfrtp_4_Q_met1_s1200"));
    let record_path = record::path(&build.join("wires"), "training");
    assert_eq!(ladders(&config, &["training"]).unwrap().len(), 2);

    // the record missing, cut short or of the other set
    let kept = std::fs::read_to_string(&record_path).unwrap();
    std::fs::remove_file(&record_path).unwrap();
    let error = refusal(&config);
    assert!(error.starts_with(&format!("{}: no set record, so the wire set training is unfinished", record_path.display())), "{error}");
    std::fs::write(&record_path, &kept[..kept.len() / 2]).unwrap();
    assert!(refusal(&config).contains(&format!("{}: not a set record", record_path.display())));
    std::fs::write(&record_path, kept.replace("\"training\"", "\"unseen\"")).unwrap();
    assert!(refusal(&config).contains("a record of the unseen set, where it must be of the training set"));
    std::fs::write(&record_path, &kept).unwrap();

    // a ladder of another run, of no run, changed since, or left out of the record
    let written = std::fs::read_to_string(&far).unwrap();
    let mut file: LadderFile = serde_json::from_str(&written).unwrap();
    file.run = "other".into();
    std::fs::write(&far, serde_json::to_string_pretty(&file).unwrap()).unwrap();
    let error = refusal(&config);
    let expected = format!("{}: a ladder of run other, where the set record {} is of run test", far.display(), record_path.display());
    assert!(error.contains("1 of 2 ladders") && error.contains(&expected), "{error}");
    std::fs::write(&far, serde_json::to_string_pretty(&fixture("dfrtp_4_Q_met1_s1200")).unwrap()).unwrap();
    assert!(refusal(&config).contains(&format!("{}: names no run", far.display())));
    file.run = "test".into();
    std::fs::write(&far, serde_json::to_string(&file).unwrap()).unwrap();
    let error = refusal(&config);
    assert!(
        error.contains(&format!("{}: differs from the ladder that the set record {} of run test lists", far.display(), record_path.display())),
        "{error}"
    );
    std::fs::write(&far, &written).unwrap();
    let mut short: record::WireRecord = serde_json::from_str(&kept).unwrap();
    short.ladders.remove("dfrtp_4_Q_met1_s1200");
    record::write(&record_path, &short).unwrap();
    assert!(refusal(&config).contains(&format!("{}: not in the set record {} of run test", far.display(), record_path.display())));
    std::fs::write(&record_path, &kept).unwrap();
    assert_eq!(ladders(&config, &["training"]).unwrap().len(), 2);
    let _ = std::fs::remove_dir_all(&build);
}

#[test]
fn a_ladder_whose_magic_netlist_changed_is_refused_with_both_paths() {
    let build = scratch("netlists");
    let shapes = vec![Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0]] }];
    let config = wire_config(&build, vec![driver("dfrtp_4", "Q")], shapes, vec![0.0]);
    let json = place(&build, &fixture("dfrtp_4_Q_met1_s400"));
    let spice = json.with_extension("spice");
    let netlist = std::fs::read_to_string(&spice).unwrap();
    ladders(&config, &["training"]).unwrap();

    let another = std::fs::read_to_string(root().join("tests/fixtures/wires/dfrtp_4_Q_met3_L150_450.spice")).unwrap();
    let expected = format!("{}: Magic's netlist differs from the one {} was built from", spice.display(), json.display());
    for changed in [&netlist[..netlist.len() / 2], &netlist.replace("s400", "s4OO"), &another, ""] {
        std::fs::write(&spice, changed).unwrap();
        let error = refusal(&config);
        assert!(error.contains(&expected), "{error}");
    }
    std::fs::remove_file(&spice).unwrap();
    let error = refusal(&config);
    assert!(error.contains(&format!("{}: no Magic netlist beside {}", spice.display(), json.display())), "{error}");
    std::fs::write(&spice, &netlist).unwrap();
    ladders(&config, &["training"]).unwrap();
    let _ = std::fs::remove_dir_all(&build);
}

#[test]
fn values_read_back_within_the_printed_digits_and_no_further() {
    let mut gaps = Gaps::default();
    gaps.compare("inside", 1.0 + 4.9e-9, 1.0);
    gaps.compare("equal", -2.5e-15, -2.5e-15);
    assert!(gaps.failures.is_empty() && (gaps.largest - 4.9e-9).abs() < 1e-15);
    gaps.compare("past", 1.0 + 5.1e-9, 1.0);
    assert_eq!(gaps.failures.len(), 1);
    assert!(gaps.failures[0].starts_with("past reads back as"));
    gaps.compare("zero", 1e-30, 0.0);
    gaps.compare("not a number", f64::NAN, 1.0);
    assert_eq!(gaps.failures.len(), 3);

    // the largest is kept in either order
    for order in [[1e-9, 3e-9], [3e-9, 1e-9]] {
        let mut gaps = Gaps::default();
        for gap in order {
            gaps.compare("value", 1.0 + gap, 1.0);
        }
        assert!((gaps.largest - 3e-9).abs() < 1e-15);
    }
}

// a few nets of the training set through the writer and igrc's reader
#[test]
fn written_training_nets_read_back() {
    let folder = scratch("read-back");
    let pin = pin();
    for name in ["dfrtp_4_Q_met1_s400", "dfxbp_1_Q_N_met4_s25"] {
        let ladder = fixture(name);
        for load in [0.0, 10.0, 50.0] {
            let (entry, reduction) = reduce_net(net("training", &ladder, load, pin, "A").unwrap(), &folder, RECEIVER_CELL).unwrap();
            let (reduced, files, read_back) = written(&entry);
            assert!(read_back <= PRINTED, "{read_back}");
            assert!(files.verilog.is_file() && files.reduced.is_file() && files.detailed.is_file());
            assert_eq!(reduced.elmore, reduction.elmore[entry.net.network.sinks[0]]);
            assert!((reduced.capacitance() - (ladder.magic_farad + load * 1e-15 + pin)).abs() < 1e-9 * reduced.capacitance());
        }
    }

    // a value changed in its eighth digit, a capacitor moved to another node, a second net
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let (entry, _) = reduce_net(net("training", &ladder, 10.0, pin, "A").unwrap(), &folder, RECEIVER_CELL).unwrap();
    let (reduced, files, _) = written(&entry);
    let original = std::fs::read_to_string(&files.reduced).unwrap();
    let line = original.lines().find(|line| line.starts_with("*C2_R1_C1")).unwrap();
    let words: Vec<&str> = line.split_whitespace().collect();
    let r: f64 = words[2].parse().unwrap();
    let edited = format!("{} {} {} {}", words[0], words[1], crate::spef::number(r * (1.0 + 2e-8)).unwrap(), words[3]);
    std::fs::write(&files.reduced, original.replace(line, &edited)).unwrap();
    let error = format!("{:#}", read_back(files, reduced, &entry.net.detailed).unwrap_err());
    assert!(error.contains("R1 reads back as"), "{error}");
    std::fs::write(&files.reduced, &original).unwrap();
    read_back(files, reduced, &entry.net.detailed).unwrap();

    let original = std::fs::read_to_string(&files.detailed).unwrap();
    let net_name = &entry.net.name;
    let moved = original.replacen(&format!("\n2 {net_name}:1 "), &format!("\n2 {net_name}:2 "), 1);
    assert_ne!(moved, original);
    std::fs::write(&files.detailed, &moved).unwrap();
    let error = format!("{:#}", read_back(files, reduced, &entry.net.detailed).unwrap_err());
    assert!(error.contains("a capacitor reads back at Internal(2) where it was written at Internal(1)"), "{error}");

    let net_text = &original[original.find("*D_NET").unwrap()..];
    std::fs::write(&files.detailed, format!("{original}\n{}", net_text.replace(&format!("*D_NET {net_name} "), "*D_NET other "))).unwrap();
    assert!(read_back(files, reduced, &entry.net.detailed).is_err());
    let _ = std::fs::remove_dir_all(&folder);
}

// all the capacitance behind the resistance, so the far pin sees a single pole
fn one_pole_ladder() -> Ladder {
    Ladder {
        name: "dfrtp_4_Q_met1_s100".into(),
        driver: "sky130_fd_sc_hd__dfrtp_4".into(),
        pin: "Q".into(),
        layer: "met1".into(),
        legs: vec![Leg { length_um: 100.0, ohm: 1e-3, farad: 0.0 }],
        near_via_ohm: 100.0,
        far_via_ohm: 1e-3,
        near_farad: 0.0,
        far_farad: 0.0,
        sections: 1,
        magic_ohm: 100.002,
        magic_farad: 0.0,
    }
}

#[test]
fn a_net_without_two_real_poles_is_refused_and_not_written() {
    let folder = scratch("refused");
    let net = net("unseen", &one_pole_ladder(), 25.0, pin(), "A").unwrap();
    let stale = net_files(&folder, &net.name);
    for path in &stale {
        std::fs::write(path, "left by an earlier run").unwrap();
    }
    let (entry, reduction) = reduce_net(net, &folder, RECEIVER_CELL).unwrap();
    let Model::Refused { moments, message } = &entry.model else { panic!("a single pole was written") };
    assert_eq!(*moments, reduction.moments.transfer[reduction.sinks[0].node]);
    assert!(message.contains("net dfrtp_4_Q_met1_s100_c25 sink far: the two poles are not both real"), "{message}");
    for path in &stale {
        assert!(!path.exists(), "{} is left", path.display());
    }
    let _ = std::fs::remove_dir_all(&folder);
}

fn summary(entries: Vec<(Entry, Reduction)>, config: &Config) -> Summary {
    let (entries, reductions): (Vec<Entry>, Vec<Reduction>) = entries.into_iter().unzip();
    let timings = entries.iter().map(|_| None).collect();
    Summary {
        sets: vec!["training"],
        pin: 3.417e-15,
        entries,
        reductions,
        timings,
        checked: vec![],
        unchecked: config.wires.drivers.clone(),
        reduce_cpu: 0.25,
        sta_cpu: 0.0,
        sta_wall: 0.0,
        benchmark: vec![bench::Row { shape: "tree", nodes: 1000, method: "path traversal", median_ms: 0.125, dense_ratio: Some(2000.0) }],
        machine: Machine { processors: 8, model: "test".into(), load_before: "1.00".into(), load_after: "2.00".into() },
    }
}

#[test]
fn the_report_takes_least_greatest_and_worst_in_either_order() {
    let folder = scratch("report");
    let shapes = vec![Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0]] }];
    let config = wire_config(&folder, vec![driver("dfrtp_4", "Q")], shapes, vec![0.0, 50.0]);
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let make = |load: f64| reduce_net(net("training", &ladder, load, 3.417e-15, "A").unwrap(), &folder, RECEIVER_CELL).unwrap();
    let elmore = |load: f64| written(&make(load).0).0.elmore;
    let (light, heavy) = (elmore(0.0), elmore(50.0));
    assert!(light < heavy);

    for order in [[0.0, 50.0], [50.0, 0.0]] {
        let text = report(&summary(order.iter().map(|load| make(*load)).collect(), &config), &config, "ci-1").unwrap();
        assert!(text.contains("in run ci-1."), "{text}");
        assert!(text.contains(&format!("| met1 | s400 | {} | {} |", figure(light * 1e12), figure(heavy * 1e12))), "{text}");
        assert!(text.contains(&format!("| Elmore delay | dfrtp_4_Q_met1_s400_c50 | far | {} ps |", figure(heavy * 1e12))), "{text}");
        assert!(text.contains("| \\|m3\\| | dfrtp_4_Q_met1_s400_c50 | far |"), "{text}");
        assert!(text.contains("## Nets refused for their poles\n\nNone."), "{text}");
        assert!(text.contains("That is 0 nets and 0 sessions") && text.contains("cannot link them"), "{text}");
        assert!(text.contains("| tree | 1000 | path traversal | 0.125 | 2000.0 |"), "{text}");
    }

    let mut entries: Vec<(Entry, Reduction)> = vec![make(0.0)];
    entries.push(reduce_net(net("training", &one_pole_ladder(), 50.0, 3.417e-15, "A").unwrap(), &folder, RECEIVER_CELL).unwrap());
    let text = report(&summary(entries, &config), &config, "ci-1").unwrap();
    assert!(text.contains("1 nets were written as SPEF and 1 were refused"), "{text}");
    assert!(text.contains("| dfrtp_4_Q_met1_s100_c50 | 50.00 | 1.000000e0 | -5.34"), "{text}");
    let _ = std::fs::remove_dir_all(&folder);
}

// OpenSTA 3.1 must be on PATH as sta

#[test]
fn opensta_reports_the_load_written_in_each_form_of_a_real_net() {
    let folder = scratch("opensta");
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let (entry, _) = reduce_net(net("training", &ladder, 10.0, pin(), "A").unwrap(), &folder, RECEIVER_CELL).unwrap();
    let (reduced, files, _) = written(&entry);
    let (reduced_check, detailed_check) = sta::time_files(OPENSTA, files, &liberty(), reduced, &entry.net.detailed).unwrap();
    println!(
        "{}: *R_NET written {:.6} fF, reported {:.6} fF; *D_NET network {:.6} fF plus pin {:.6} fF, reported wire {:.6} fF and total {:.6} fF",
        entry.net.name,
        reduced_check.load_written * 1e15,
        reduced_check.load_reported * 1e15,
        detailed_check.network * 1e15,
        detailed_check.pin.greater() * 1e15,
        detailed_check.wire_reported * 1e15,
        detailed_check.total_reported * 1e15
    );

    let step = |value: f64| sta::allowance(value, 1e-12, 1);
    let reduced_load = ladder.magic_farad + 10e-15 + pin();
    assert!((reduced_check.load_written - reduced_load).abs() < 1e-9 * reduced_load);
    assert!((reduced_check.load_reported - reduced_check.load_written).abs() <= step(reduced_load));
    let network = ladder.magic_farad + 10e-15;
    assert!((detailed_check.network - network).abs() < 1e-9 * network);
    assert!((detailed_check.wire_reported - network).abs() <= step(network));
    let total = network + detailed_check.pin.greater();
    assert!((detailed_check.total_reported - total).abs() <= step(total));
    assert!(reduced_check.calculations[0].wire_rise > 0.0 && detailed_check.calculations[0].wire_rise > 0.0);
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn every_driver_without_liberty_stands_on_signoff_pending() {
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let rows: Vec<&str> = pending.lines().filter_map(|line| line.split_whitespace().next()).collect();
    let config = Config::default();
    let mut unlinked = 0;
    for driver in &config.wires.drivers {
        let row = format!("plan:sta-read:{}", driver.cell);
        assert_eq!(rows.contains(&row.as_str()), !linkable(&liberty(), driver), "{row}");
        unlinked += usize::from(!linkable(&liberty(), driver));
    }
    assert_eq!(unlinked, 0);
}

// a kit, two ladders with three loads each, and OpenSTA on all six nets
#[test]
fn a_run_writes_checks_and_reports_every_net_and_a_failed_one_writes_no_report() {
    let build = scratch("run");
    let shapes = vec![
        Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0]] },
        Shapes { layers: vec!["met2".into()], legs_um: vec![vec![600.0, 200.0]] },
    ];
    let mut config = wire_config(&build, vec![driver("dfrtp_4", "Q")], shapes, vec![0.0, 10.0, 50.0]);
    config.lib_out = root().join("lib").display().to_string();
    let out = build.join("reports");
    let training = vec!["training".to_string()];
    let small = || bench::run(200, 50, 1);

    let error = format!("{:#}", run(&config, &training, "test", &out, small).unwrap_err());
    assert!(error.contains("igrc kit has not been run"), "{error}");
    crate::kit::run(&config).unwrap();
    let paths: Vec<PathBuf> = ["dfrtp_4_Q_met1_s400", "dfrtp_4_Q_met2_L600_200"].iter().map(|name| place(&build, &fixture(name))).collect();

    run(&config, &training, "test", &out, small).unwrap();
    let text = std::fs::read_to_string(out.join("reduction.md")).unwrap();
    assert!(text.contains("6 nets were reduced, 6 of the training set (loads 0, 10 and 50 fF)"), "{text}");
    assert!(text.contains("That is 6 nets and 12 sessions"), "{text}");
    assert!(text.contains("| R_NET | dmp_ceff_elmore | yes | 6 of 6 |") && text.contains("| R_NET | arnoldi | no | 0 of 6 |"), "{text}");
    assert!(!text.contains("cannot link"), "{text}");
    for name in ["dfrtp_4_Q_met1_s400_c0", "dfrtp_4_Q_met2_L600_200_c50"] {
        for path in net_files(&build.join("spef"), name) {
            assert!(path.is_file(), "{}", path.display());
        }
    }

    // a missing ladder, then a missing Liberty of the receiver
    std::fs::remove_file(&paths[1]).unwrap();
    let error = format!("{:#}", run(&config, &training, "test", &out, small).unwrap_err());
    assert!(error.contains(&format!("{}: no ladder", paths[1].display())), "{error}");
    assert!(!out.join("reduction.md").exists());
    place(&build, &fixture("dfrtp_4_Q_met2_L600_200"));
    config.lib_out = build.join("lib").display().to_string();
    let error = format!("{:#}", run(&config, &training, "test", &out, small).unwrap_err());
    assert!(error.contains("cannot read igrc's Liberty"), "{error}");
    let _ = std::fs::remove_dir_all(&build);
}

// the record is written last and accepted by the bench's check, and a failed run takes it away
#[test]
fn a_reduce_run_records_its_spef_and_a_failed_one_leaves_no_record() {
    let build = scratch("spef-record");
    let shapes = vec![Shapes { layers: vec!["met1".into()], legs_um: vec![vec![400.0]] }];
    let mut config = wire_config(&build, vec![driver("dfrtp_4", "Q")], shapes, vec![10.0]);
    config.lib_out = root().join("lib").display().to_string();
    crate::kit::run(&config).unwrap();
    let ladder = fixture("dfrtp_4_Q_met1_s400");
    let path = place(&build, &ladder);
    let training = vec!["training".to_string()];
    let small = || bench::run(200, 50, 1);
    let record_path = record::path(&build.join("spef"), "training");
    let points = [(ladder.clone(), 10e-15)];

    run(&config, &training, "test", &build.join("reports"), small).unwrap();
    let written: record::SpefRecord = serde_json::from_str(&std::fs::read_to_string(&record_path).unwrap()).unwrap();
    assert_eq!((written.run.as_str(), written.set.as_str(), written.wires_run.as_str()), ("test", "training", "test"));
    let names: Vec<&str> = written.files.keys().map(String::as_str).collect();
    assert_eq!(names, ["dfrtp_4_Q_met1_s400_c10.dnet.spef", "dfrtp_4_Q_met1_s400_c10.rnet.spef", "dfrtp_4_Q_met1_s400_c10.v"]);
    record::spef_holds(&config, "training", &points).unwrap();

    // a net file or its ladder changed after the run
    let spef = build.join("spef/dfrtp_4_Q_met1_s400_c10.rnet.spef");
    let text = std::fs::read_to_string(&spef).unwrap();
    std::fs::write(&spef, format!("{text}\n")).unwrap();
    let error = format!("{:#}", record::spef_holds(&config, "training", &points).unwrap_err());
    assert!(
        error.contains(&format!("{}: differs from the file that the set record {} of run test lists", spef.display(), record_path.display())),
        "{error}"
    );
    std::fs::write(&spef, &text).unwrap();
    let mut edited = ladder.clone();
    edited.magic_ohm *= 1.0 + 0.5e-9;
    place(&build, &edited);
    let error = format!("{:#}", record::spef_holds(&config, "training", &points).unwrap_err());
    assert!(error.contains(&format!("{}: differs from the ladder that run test reduced", path.display())), "{error}");
    place(&build, &ladder);
    record::spef_holds(&config, "training", &points).unwrap();

    // a net of a load the run did not reduce
    let error = format!("{:#}", record::spef_holds(&config, "training", &[(ladder.clone(), 5e-15)]).unwrap_err());
    assert!(error.contains("dfrtp_4_Q_met1_s400_c5.rnet.spef: not in the set record"), "{error}");

    // a failed run leaves the earlier SPEF without its record
    std::fs::remove_file(&path).unwrap();
    assert!(run(&config, &training, "test", &build.join("reports"), small).is_err());
    assert!(spef.exists() && !record_path.exists());
    let error = format!("{:#}", record::spef_holds(&config, "training", &points).unwrap_err());
    assert!(error.starts_with(&format!("{}: no set record, so the SPEF of the training set is unfinished", record_path.display())), "{error}");
    let _ = std::fs::remove_dir_all(&build);
}
